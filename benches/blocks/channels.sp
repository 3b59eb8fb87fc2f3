sensor and reference channels: D_out against dL/(beta Lref) with ideal coil-node drive and clocks
.include build/xschem/sens_channel.spice
.include build/xschem/ref_channel.spice
.option method=gear reltol=1e-4
.param dl=0 amp=0.3 lref=100n

vdd vdd 0 {vdd}
vvcm vcm0 0 {0.37*vdd}
rvcm vcm0 vcm 1k
ibs ibs 0 10u
rbs vdd ibs 10meg
ibr ibr 0 10u
rbr vdd ibr 10meg

* coil nodes: V_LSEN = jw L_sen I, V_LREF = -jw L_ref I, LREF at 0.3 V peak; 1.571 ohm coil resistance each
vsen lsen0 0 sin(0.45 {amp*(lref+dl)/lref} 50meg 0 0 0)
rsen lsen0 lsen 1.571
vref lref0 0 sin(0.45 {-amp} 50meg 0 0 0)
rref lref0 lref 1.571

* PH1 high while the reference current C dV_LREF/dt is positive; 100 ps edges, 50 ps overlap, 100 ohm drivers
vph1 ph1s 0 pulse(0 {vdd} 4.925n 100p 100p 9.95n 20n)
vph2 ph2s 0 pulse(0 {vdd} 14.925n 100p 100p 9.95n 20n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100

* code 32
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xsen vdd 0 lsen lref ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 vosp vosn vosp vosn vcm ibs sens_channel
xref vdd 0 lref ph1 ph2 vorp vorn vorp vorn vcm ibr ref_channel
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

.control
save v(vosp) v(vosn) v(vorp) v(vorn) v(xsen.s) v(xsen.inp) v(xsen.inn)
compose dls values 0 5e-9 (-5e-9) 10e-9
let k = 0
while k < 4
  let dlk = dls[k]
  alterparam dl = $&dlk
  reset
  tran 50p 2u
  let vos = v(vosp) - v(vosn)
  let vor = v(vorp) - v(vorn)
  let vin = v(xsen.inp) - v(xsen.inn)
  meas tran vs avg vos from=1.5u to=2u
  meas tran vr avg vor from=1.5u to=2u
  meas tran vs1 avg vos from=1u to=1.5u
  meas tran ripple pp vin from=1.8u to=2u
  meas tran s_pp pp v(xsen.s) from=1.8u to=2u
  let dout = vs/vr
  let ideal = dlk/(0.1*100e-9)
  let err_pct = 100*(dout - ideal)
  let dl_nh = dlk*1e9
  let vs_mv = vs*1e3
  let vr_mv = vr*1e3
  let drift_mv = (vs - vs1)*1e3
  let ripple_mv = ripple*1e3
  let s_pp_mv = s_pp*1e3
  echo "dl_nh $&dl_nh: vo_sen_mv $&vs_mv vo_ref_mv $&vr_mv dout $&dout err_pct $&err_pct drift_mv $&drift_mv ripple_mv $&ripple_mv s_pp_mv $&s_pp_mv"
  let k = k + 1
end
.endc
.end
