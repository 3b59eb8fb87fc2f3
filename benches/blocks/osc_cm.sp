osc_lc tank common mode: components at 2 f_exc and 4 f_exc on LSEN and LREF in steady oscillation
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
ikick lref lsen pulse(0 470u 2n 10p 10p 100p 1)

.control
save lsen lref
tran 0.05n 3.5u
let vd = v(lsen) - v(lref)
let vc = (v(lsen) + v(lref))/2
meas tran t_end when vd=0 rise=last
meas tran span trig vd val=0 rise=1 td=2.4u targ vd val=0 rise=51 td=2.4u
let period = span/50
let t_start = t_end - 50*period
let w = 2*pi/period

* fourier components over 50 whole periods
let x = vd*cos(w*time)
let y = vd*sin(w*time)
meas tran xi integ x from=$&t_start to=$&t_end
meas tran yi integ y from=$&t_start to=$&t_end
let vd1_v = 2*sqrt(xi^2 + yi^2)/(50*period)
let x = vc*cos(2*w*time)
let y = vc*sin(2*w*time)
meas tran xi integ x from=$&t_start to=$&t_end
meas tran yi integ y from=$&t_start to=$&t_end
let cm2_mv = 2e3*sqrt(xi^2 + yi^2)/(50*period)
let x = vc*cos(4*w*time)
let y = vc*sin(4*w*time)
meas tran xi integ x from=$&t_start to=$&t_end
meas tran yi integ y from=$&t_start to=$&t_end
let cm4_mv = 2e3*sqrt(xi^2 + yi^2)/(50*period)
let x = v(lsen)*cos(2*w*time)
let y = v(lsen)*sin(2*w*time)
meas tran xi integ x from=$&t_start to=$&t_end
meas tran yi integ y from=$&t_start to=$&t_end
let lsen2_mv = 2e3*sqrt(xi^2 + yi^2)/(50*period)
let x = v(lref)*cos(2*w*time)
let y = v(lref)*sin(2*w*time)
meas tran xi integ x from=$&t_start to=$&t_end
meas tran yi integ y from=$&t_start to=$&t_end
let lref2_mv = 2e3*sqrt(xi^2 + yi^2)/(50*period)
meas tran vcm avg vc from=$&t_start to=$&t_end
let f_exc_mhz = 1e-6/period
print f_exc_mhz vd1_v vcm cm2_mv cm4_mv lsen2_mv lref2_mv
.endc
.end
