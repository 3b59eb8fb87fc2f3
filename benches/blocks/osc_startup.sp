osc_lc start-up: EN edge at t = 0 from the settled EN-low state, 1 mV differential tank imbalance, 4 us
.include build/xschem/osc_lc.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
ib ib 0 10u
rib ib 0 10meg
ven en_s 0 pwl(0 0 100p {vdd})
ren en_s en 50
x1 vdd 0 lsen lref en ib osc_lc

* tank and loads off the block
ls lsen ls1 100n
rs ls1 mid 1.571
lr mid lr1 100n
rr lr1 lref 1.571
cmid mid 0 1n
ct lsen lref 47p
cchs lsen 0 1.38p
cchr lref 0 1.18p
ccmp lref 0 0.2p

* 47 fC on C_T once the switch is open (its gate is below 0.1 V by 0.9 ns at slow_cold)
ikick lref lsen pulse(0 470u 2n 10p 10p 100p 1)

.control
save lsen lref x1.enb vdd#branch
tran 0.1n 4u
let vd = v(lsen) - v(lref)
let avd = abs(vd)
meas tran enb_low when v(x1.enb)=0.1 fall=1
meas tran vd_max max vd from=3.7u to=4u
meas tran vd_min min vd from=3.7u to=4u
let amp_v = (vd_max - vd_min)/2
let level = 0.9*amp_v
meas tran t90 when avd=$&level rise=1
meas tran period trig vd val=0 rise=1 td=3.7u targ vd val=0 rise=11 td=3.7u
meas tran idd avg vdd#branch from=3.7u to=4u
let t90_us = 1e6*t90
let f_exc_mhz = 1e-6*10/period
let idd_ma = -1e3*idd
let enb_low_ns = 1e9*enb_low
print enb_low_ns t90_us amp_v f_exc_mhz idd_ma
.endc
.end
