osc_lc common mode of the tank at two and four times the excitation frequency
.include build/xschem/osc_lc.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
ib ib 0 10u
rib ib 0 10meg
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

* a 10 mV start shortens the run; the settled tank does not remember it
ikick lref lsen pwl(0 0 2n 0 2.01n 470u 3n 470u 3.01n 0)

x1 vdd 0 lsen lref en ib osc_lc

.control
save v(lsen) v(lref)
tran 20p 2u 1u 20p
let vd = v(lsen) - v(lref)
let vcm = (v(lsen) + v(lref))/2

* fourier components over 40 whole periods
meas tran ta when vd=0 rise=5
meas tran tb when vd=0 rise=45
let f = 40/(tb - ta)
let w = 2*pi*f
let k = 2/(tb - ta)
let c1 = vd*cos(w*time)
let s1 = vd*sin(w*time)
let c2 = vcm*cos(2*w*time)
let s2 = vcm*sin(2*w*time)
let c4 = vcm*cos(4*w*time)
let s4 = vcm*sin(4*w*time)
let c2s = v(lsen)*cos(2*w*time)
let s2s = v(lsen)*sin(2*w*time)
meas tran ic1 integ c1 from=ta to=tb
meas tran is1 integ s1 from=ta to=tb
meas tran ic2 integ c2 from=ta to=tb
meas tran is2 integ s2 from=ta to=tb
meas tran ic4 integ c4 from=ta to=tb
meas tran is4 integ s4 from=ta to=tb
meas tran ic2s integ c2s from=ta to=tb
meas tran is2s integ s2s from=ta to=tb
meas tran vcm_dc avg vcm from=ta to=tb
let f_exc_mhz = f/1e6
let amp_v = k*sqrt(ic1^2 + is1^2)
let cm2_mv = 1e3*k*sqrt(ic2^2 + is2^2)
let lsen2_mv = 1e3*k*sqrt(ic2s^2 + is2s^2)
* 4 f_exc: 2 pF of C_in and C_drr turn 15 mV of it into about 38 uA peak into the sensor summing node
let cm4_mv = 1e3*k*sqrt(ic4^2 + is4^2)
let cm2_rel_pct = 100*cm2_mv/1e3/amp_v
print f_exc_mhz amp_v vcm_dc cm2_mv lsen2_mv cm2_rel_pct cm4_mv
.endc
.end
