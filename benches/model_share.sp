Rovant model runs: each channel's share at the harmonics of f_exc, mixer held
.param fexc=50meg
.include build/xschem/levels.spice

vdd vdd 0 {vdd}
vvcm vcm0 0 {0.37*vdd}
rvcm vcm0 vcm 1k
ibs ibs 0 10u
rbs vdd ibs 10meg
ibr ibr 0 10u
rbr vdd ibr 10meg

* each channel from its own coil node through the coil's 1.571 ohm: the sensor from LSEN with LREF at AC
* ground, the reference from a node of its own; code 32
vsen lsen0 0 dc 0.45 ac 1
rsen lsen0 lsen 1.571
vref lref0 0 dc 0.45 ac 0
rref lref0 lref 1.571
vref2 lref20 0 dc 0.45 ac 1
rref2 lref20 lref2 1.571
vph1 ph1 0 0
vph2 ph2 0 0
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* f_exc, read back in the control section
vfexc fexc 0 {fexc}
rfexc fexc 0 1k

xsen vdd 0 lsen lref ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 vosp vosn vosp vosn vcm ibs sens_channel
xref vdd 0 lref2 ph1 ph2 vorp vorn vorp vorn vcm ibr ref_channel
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

* V_S of both summing nodes at h f_exc, with both switches open and with phase 1 held; the share that the
* switch passes is 1 - V_S,held / V_S,open (benches/model.py)
.control
let hi = @vdd[dc]
let f0 = @vfexc[dc]
foreach h 1 2 3 4 5 6 7 8 9
  let fh = $h * f0
  set fhs = "$&fh"
  alter vph1 dc = 0
  ac lin 1 $fhs $fhs
  let re = real(v(xsen.s))
  let im = imag(v(xsen.s))
  let rre = real(v(xref.s))
  let rim = imag(v(xref.s))
  set open = "$&re $&im"
  set ropen = "$&rre $&rim"
  alter vph1 dc = hi
  ac lin 1 $fhs $fhs
  let re = real(v(xsen.s))
  let im = imag(v(xsen.s))
  let rre = real(v(xref.s))
  let rim = imag(v(xref.s))
  echo "share $h $open $&re $&im $ropen $&rre $&rim"
end
.endc
.end
