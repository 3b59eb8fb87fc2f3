comp_clk timing: delay from the C_comp current's zero crossings to the PH1/PH2 crossover, duty, overlap, supply current
.include build/xschem/comp_clk.spice
.option method=gear reltol=1e-4

* supply and bias ramp up with the input running, so the duty loop settles from a cold start
vdd vdd 0 pwl(0 0 10n {vdd})
ib ib 0 pwl(0 0 10n 10u)
rib ib 0 10meg

* LREF-like source: 0.45 V + 0.30 V peak at 50 MHz through 10 ohm; vm reads the C_comp current
vs src 0 dc 0.45 sin(0.45 0.3 50meg)
rs src inm 10
vm inm in 0
x1 vdd 0 in ib ph1 ph2 comp_clk

* each phase drives two mixer gates (12u x 0.25u, sources and drains at 0.44 V) and 50 fF of wire
vsd sd 0 0.44
xg1 sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u
xg2 sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u
xg3 sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u
xg4 sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u
cw1 ph1 0 50f
cw2 ph2 0 50f

.control
save vdd ph1 ph2 vm#branch vdd#branch
tran 5p 4u uic
let t1 = 3.7u
let t2 = 4u
meas tran vsup avg v(vdd) from=$&t1 to=$&t2
let vh = vsup/2

* period from ten cycles of the current
meas tran tz_a when vm#branch=0 rise=1 td=$&t1
meas tran tz_b when vm#branch=0 rise=11 td=$&t1
let period = (tz_b - tz_a)/10

* PH1/PH2 crossover after each of ten rising and ten falling current crossings,
* searched from a quarter period before the crossing so that an early clock is seen too
let dph = v(ph1) - v(ph2)
let sum_r = 0
let sum_f = 0
let n = 1
while n le 10
  meas tran tzr when vm#branch=0 rise=$&n td=$&t1
  meas tran tzf when vm#branch=0 fall=$&n td=$&t1
  let ta = tzr - period/4
  let tb = tzf - period/4
  meas tran txr when dph=0 rise=1 td=$&ta
  meas tran txf when dph=0 fall=1 td=$&tb
  let sum_r = sum_r + txr - tzr
  let sum_f = sum_f + txf - tzf
  let n = n + 1
end
let delay_rise_ps = 1e11*sum_r
let delay_fall_ps = 1e11*sum_f
let delay_ps = (delay_rise_ps + delay_fall_ps)/2

* duty, overlap and gap from the fraction of time each state holds
let h1 = v(ph1) gt vh
let h2 = v(ph2) gt vh
let hx = dph gt 0
let hb = h1*h2
let hn = (1 - h1)*(1 - h2)
meas tran a1 avg h1 from=$&t1 to=$&t2
meas tran a2 avg h2 from=$&t1 to=$&t2
meas tran ax avg hx from=$&t1 to=$&t2
meas tran ab avg hb from=$&t1 to=$&t2
meas tran an avg hn from=$&t1 to=$&t2
let duty1_pct = 100*a1
let duty2_pct = 100*a2
let duty_pct = 100*ax
let overlap_ps = 1e12*ab*period/2
let gap_ps = 1e12*an*period/2
meas tran idd avg vdd#branch from=$&t1 to=$&t2
let idd_ma = -1e3*idd
let f_mhz = 1e-6/period
print f_mhz delay_ps delay_rise_ps delay_fall_ps duty_pct duty1_pct duty2_pct overlap_ps gap_ps idd_ma
.endc
.end
