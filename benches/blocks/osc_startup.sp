osc_lc start-up from a 1 mV tank imbalance, at the corner and at -40 and 85 C
.include build/xschem/osc_lc.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
ib ib 0 10u
rib ib 0 10meg

* enable: 100 ps edge at t = 0 through 50 ohm
ven enx 0 pwl(0 0 100p {vdd})
ren enx en 50

lsen lsen ns 100n
rsen ns mid 1.571
lref mid nr 100n
rref nr lref 1.571
cmid mid 0 1n
ct lsen lref 47p
vag ag 0 0.44
cls lsen ag 1.38p
clr lref ag 1.38p
ccomp lref ag 0.2p

* 47 fC on C_T (1 mV) once the switch has opened
ikick lref lsen pwl(0 0 2n 0 2.01n 47u 3n 47u 3.01n 0)

x1 vdd 0 lsen lref en ib osc_lc

.control
save v(lsen) v(lref) i(vdd)
tran 0.1n 4u 0 0.2n
let vd = v(lsen) - v(lref)
meas tran afin max vd from=3.5u to=4u
let thr = 0.9*afin
meas tran t90 when vd=thr cross=1
meas tran ta when vd=0 rise=1 from=3.5u
meas tran tb when vd=0 rise=21 from=3.5u
meas tran idd avg i(vdd) from=3.5u to=4u
let t90_us = t90*1e6
let amp_v = afin
let f_exc_mhz = 20/(tb - ta)/1e6
let idd_ma = -idd*1e3
print t90_us amp_v f_exc_mhz idd_ma

* the same corner at both ends of the temperature range
option temp=-40
tran 0.1n 4u 0 0.2n
let vd = v(lsen) - v(lref)
meas tran afin max vd from=3.5u to=4u
let thr = 0.9*afin
meas tran t90 when vd=thr cross=1
let t90_m40_us = t90*1e6
print t90_m40_us
option temp=85
tran 0.1n 4u 0 0.2n
let vd = v(lsen) - v(lref)
meas tran afin max vd from=3.5u to=4u
let thr = 0.9*afin
meas tran t90 when vd=thr cross=1
let t90_85_us = t90*1e6
print t90_85_us
.endc
.end
