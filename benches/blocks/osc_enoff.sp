osc_lc with EN low: DC state, switch resistance, headroom, and a 10 mV differential kick that must decay
.include build/xschem/osc_lc.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd} pwl(0 0 20n {vdd})
ib ib 0 10u pwl(0 0 20n 10u)
rib ib 0 10meg
ven en_s 0 0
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

* 470 fC differential: 10 mV on C_T
ikick lsen lref pulse(0 4.7m 3u 10p 10p 100p 1)

.control
* device figures at the DC state; the transient below settles it again from a supply ramp
op
let vdd_dc = v(vdd)
let vgsn = v(lsen)
let vsgp = v(x1.tail) - v(lsen)
let vdsat_tail = @n.x1.xm6.nsg13_lv_pmos[vdss]
let vds_tail = v(vdd) - v(x1.tail)
let stack_v = vgsn + vsgp + vdsat_tail
let rsw_ohm = 1/@n.x1.xm7.nsg13_lv_nmos[gds]
let gm_avg_ms = 1e3*(@n.x1.xm1.nsg13_lv_nmos[gm] + @n.x1.xm3.nsg13_lv_pmos[gm])/2
let itail_ma = 1e3*@n.x1.xm6.nsg13_lv_pmos[ids]
let vcm_dc = (v(lsen) + v(lref))/2
print vdd_dc vcm_dc vgsn vsgp vdsat_tail vds_tail stack_v rsw_ohm gm_avg_ms itail_ma

save lsen lref x1.tail
tran 0.1n 3.4u uic
let avd = abs(v(lsen) - v(lref))
meas tran vcm_tran avg lsen from=2.9u to=2.99u
meas tran vtail_tran avg x1.tail from=2.9u to=2.99u
meas tran kick_pk max avd from=3u to=3.05u
meas tran rest_pk max avd from=3.3u to=3.4u
let kick_mv = 1e3*kick_pk
let rest_mv = 1e3*rest_pk
let decay_ok = rest_mv lt 0.1*kick_mv
print vcm_tran vtail_tran kick_mv rest_mv decay_ok
.endc
.end
