ota open-loop gain, gbw and supply current
.include build/xschem/bias.spice
.include build/xschem/ota.spice

vdd vdd 0 {vdd}
ibias vdd bref 10u
rbias vdd bref 10meg
xbias vdd 0 bref nc_osc nc_cmp ib nc_otr vcm bias

* own supply branch for the ota current
vsup vdd vdd_ota 0
vd d 0 dc 0 ac 1
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5
xota vdd_ota 0 inp inn outp outn vcm ib ota

* load as in the tia: r_f and c_f to the virtual ground, next stage, wire estimate
xrfp outp vcm 0 rppd w=0.5e-6 l=116.5e-6 m=1 b=0
xrfn outn vcm 0 rppd w=0.5e-6 l=116.5e-6 m=1 b=0
xcfp outp vcm cap_cmim w=39.95e-6 l=39.95e-6 m=1
xcfn outn vcm cap_cmim w=39.95e-6 l=39.95e-6 m=1
clp outp 0 1.03p
cln outn 0 1.03p

.control
op
let idd_ma = i(vsup)*1e3
let vocm = (v(outp) + v(outn))/2
let cm_err_mv = (vocm - v(vcm))*1e3
set idd = $&idd_ma
* input headroom at the nominal common mode: vdd - v_cm - v_sg,pair - v_dsat,tail
let headroom = v(vdd) - v(vcm) - (v(xota.x1.tail) - v(inp)) - @n.xota.x1.xm5.nsg13_lv_pmos[vdss]
set hr = $&headroom
set cmerr = $&cm_err_mv

* static gain from the slope of a fine sweep; +-0.22 v per side is 0.44 v differential
dc vd -4m 4m 4u
let vod = v(outp) - v(outn)
let a = deriv(vod)
let a_mid = -1
let a_hi = -1
let a_lo = -1
meas dc a_mid find a when vod=0
meas dc a_hi find a when vod=0.44
meas dc a_lo find a when vod=-0.44
let a_sw = min(a_hi, a_lo)
if a_mid > 0 and a_hi > 0 and a_lo > 0
  set a0 = $&a_mid
  set asw = $&a_sw
else
  set a0 = -1
  set asw = -1
end

* gbw from the -20 db/decade region, unity-gain frequency of the loaded amplifier
ac dec 20 10 10g
let av = mag(v(outp) - v(outn))
let avdb = db(v(outp) - v(outn))
let ugf = -1
meas ac ugf when avdb=0 fall=1
let gbw_mhz = av[100]*real(frequency[100])/1e6

let a0v = $a0
let aswv = $asw
if a0v > 0 and ugf > 0
  let a0_db = db(a0v)
  let a0_swing_db = db(aswv)
  let idd_ma = $idd
  let cm_err_mv = $cmerr
  let headroom_v = $hr
  let ugf_mhz = ugf/1e6
  echo "a0_db = $&a0_db"
  echo "a0_swing_db = $&a0_swing_db"
  echo "gbw_mhz = $&gbw_mhz"
  echo "ugf_ol_mhz = $&ugf_mhz"
  echo "idd_ma = $&idd_ma"
  echo "cm_err_mv = $&cm_err_mv"
  echo "headroom_v = $&headroom_v"
else
  echo "ota_gain: a measurement failed, no figures"
end
.endc
.end
