comp_clk delay, duty, overlap and supply current
.include build/xschem/comp_clk.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
ib ib 0 10u
rib ib 0 10meg

* in as from lref: 0.45 V + 0.30 V peak at 50 MHz through 10 ohm
vin inx 0 sin(0.45 0.3 50e6)
rin inx ins 10
vmeas ins in 0

* each phase drives two mixer gates (W 12u, L 0.25u, source and drain at 0.44 V) and 50 fF of wire
vsd sd 0 0.44
xg1a sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg1b sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg2a sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg2b sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
cw1 ph1 0 50f
cw2 ph2 0 50f

x1 vdd 0 in ib ph1 ph2 y y comp_clk

.control
save v(vdd) v(ph1) v(ph2) i(vmeas) i(vdd)
* from zero (uic): at ss, wcs passives, 1.32 V and -40 C no operating point is found through the duty
* loop's high DC gain (design failures, "Crossed corners"); the loop settles from zero in the same 1.5 us
tran 10p 3u 0 10p uic
let h = v(vdd)[0]/2
let ic = i(vmeas)
let per = 20n

* the duty loop settles within 1.5 us; measure the last cycles
meas tran tu when ic=0 rise=140
meas tran td when ic=0 fall=1 from=tu
meas tran tu2 when ic=0 rise=141
meas tran p1r when v(ph1)=h rise=1 from=tu-5n
meas tran p2f when v(ph2)=h fall=1 from=tu-5n
meas tran p2r when v(ph2)=h rise=1 from=td-5n
meas tran p1f when v(ph1)=h fall=1 from=td-5n
meas tran p1r2 when v(ph1)=h rise=1 from=tu2-5n
meas tran p2f2 when v(ph2)=h fall=1 from=p2r
meas tran idd avg i(vdd) from=tu to=tu2

* delay: middle of the two edges of each crossing, from the zero crossing of the c_comp current;
* delay_quad_ps counts from the ideal crossing, in quadrature with v(in)
let dly_up = ((p1r + p2f)/2 - tu)*1e12
let dly_dn = ((p2r + p1f)/2 - td)*1e12
let delay_ps = (dly_up + dly_dn)/2
let tq = (floor(tu/per - 0.75 + 0.5) + 0.75)*per
let delay_quad_ps = delay_ps + (tu - tq)*1e12
let overlap_up_ps = (p2f - p1r)*1e12
let overlap_dn_ps = (p1f - p2r)*1e12
let per_m = p1r2 - p1r
let duty_ph1 = 100*(p1f - p1r)/per_m
let duty_ph2 = 100*(p2f2 - p2r)/per_m
let duty_pct = 50 + (duty_ph1 - duty_ph2)/2
let idd_ma = -idd*1e3
print delay_ps delay_quad_ps dly_up dly_dn overlap_up_ps overlap_dn_ps duty_ph1 duty_ph2 duty_pct idd_ma
.endc
.end
