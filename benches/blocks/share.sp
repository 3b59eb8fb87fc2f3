share of the coil current that each channel's mixer passes at f_exc, mixer held, both channels
.include build/xschem/sens_channel.spice
.include build/xschem/ref_channel.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vvcm vcm0 0 {0.37*vdd}
rvcm vcm0 vcm 1k
ibs ibs 0 10u
rbs vdd ibs 10meg
ibr ibr 0 10u
rbr vdd ibr 10meg

* each channel driven from its own coil node: the sensor from LSEN with LREF at AC ground, the reference
* from LREF. share = I_mix / (jw C_in V) = 1 - V_S / V_S,open, V_S,open with both mixer switches off
vsen lsen0 0 dc 0.45 ac 1
rsen lsen0 lsen 1.571
vref lref0 0 dc 0.45 ac 0
rref lref0 lref 1.571
vref2 lref20 0 dc 0.45 ac 1
rref2 lref20 lref2 1.571

vph1 ph1 0 0
vph2 ph2 0 0

* code 32
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xsen vdd 0 lsen lref ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 vosp vosn vosp vosn vcm ibs sens_channel
xref vdd 0 lref2 ph1 ph2 vorp vorn vorp vorn vcm ibr ref_channel
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

.control
let hi = @vdd[dc]
set fexc = 50meg
ac lin 1 $fexc $fexc
let s_open = v(xsen.s)
let r_open = v(xref.s)
foreach k 1 2
  alter vph1 dc = 0
  alter vph2 dc = 0
  if $k = 1
    alter vph1 dc = hi
  else
    alter vph2 dc = hi
  end
  print @vph1[dc] @vph2[dc]
  ac lin 1 $fexc $fexc
  let share_s = 1 - v(xsen.s) / ac1.s_open
  let share_r = 1 - v(xref.s) / ac1.r_open
  let ratio = share_s / share_r
  let ms = mag(share_s)
  let ps = 180/pi*cph(share_s)
  let mr = mag(share_r)
  let pr = 180/pi*cph(share_r)
  let dm_pct = 100*(mag(ratio) - 1)
  let dp_deg = 180/pi*cph(ratio)
  echo "phase $k: sensor share $&ms at $&ps deg, reference $&mr at $&pr deg; ratio -1 $&dm_pct % at $&dp_deg deg"
end
.endc
.end
