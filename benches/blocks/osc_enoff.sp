osc_lc with EN low: settled state and a 10 mV differential kick that must decay
.include build/xschem/osc_lc.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
ib ib 0 10u
rib ib 0 10meg
ven enx 0 0
ren enx en 50

* coils, MID and C_T (off chip)
lsen lsen ns 100n
rsen ns mid 1.571
lref mid nr 100n
rref nr lref 1.571
cmid mid 0 1n
ct lsen lref 47p

* channel input capacitors and C_comp, to an ac ground
vag ag 0 0.44
cls lsen ag 1.38p
clr lref ag 1.38p
ccomp lref ag 0.2p

* kick: 600 fC onto C_T at 300 ns (about 10 mV), then left to decay
ikick lref lsen pwl(0 0 300n 0 300.01n 600u 301n 600u 301.01n 0)

x1 vdd 0 lsen lref en ib osc_lc

.control
op
let vsg_p = vdd - v(lsen)
let vgs_n = v(lsen) - v(x1.tail)
let vdsat_tail = @n.x1.xmt.nsg13_lv_nmos[vdss]
let headroom_v = vsg_p + vgs_n + vdsat_tail
* balanced (EN low) the tail may sit in triode; oscillating, its drain follows the high node less V_GS
let vds_tail = v(x1.tail)
let itail_ma = @n.x1.xmt.nsg13_lv_nmos[ids]*1e3
* NMOS pair only: the differential negative conductance is g_m/2, against 1/R_p (R_p 1.26 kohm)
let gneg_ms = @n.x1.xmn1.nsg13_lv_nmos[gm]/2*1e3
let gneg_ratio = gneg_ms/1e3*1257/3
let rsw_ohm = 1/@n.x1.xms.nsg13_lv_nmos[gds]
print vsg_p vgs_n vdsat_tail vds_tail headroom_v itail_ma gneg_ms gneg_ratio rsw_ohm

save v(lsen) v(lref) v(x1.tail)
tran 0.1n 600n 0 0.2n
let vd = v(lsen) - v(lref)
let avd = abs(vd)
meas tran vcm_v avg v(lsen) from=250n to=300n
meas tran vd_rest max avd from=250n to=300n
meas tran kick_mv max avd from=300n to=360n
meas tran left_mv max avd from=500n to=600n
let kick_mv = kick_mv*1e3
let left_mv = left_mv*1e3
let vd_rest_mv = vd_rest*1e3
let decay_ok = (left_mv lt 0.01*kick_mv) and (kick_mv gt 8)
print vcm_v vd_rest_mv kick_mv left_mv decay_ok
.endc
.end
