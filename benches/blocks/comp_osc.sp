comp_clk driven from osc_lc's LREF: duty with the tank's 2 f_exc common mode, and its acquisition after enable
.include build/xschem/osc_lc.spice
.include build/xschem/comp_clk.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
ibo ibo 0 10u
ibc ibc 0 10u
ven enx 0 pwl(0 0 100p {vdd})
ren enx en 50

lsen lsen ns 100n
rsen ns mid 1.571
lref mid nr 100n
rref nr lref 1.571
cmid mid 0 1n
ct lsen lref 47p
* channel input capacitors; C_comp is the comparator's own, with its twin on LSEN
vag ag 0 0.44
cls lsen ag 1.38p
clr lref ag 1.38p
ctw lsen ag 0.2p
ikick lref lsen pwl(0 0 2n 0 2.01n 47u 3n 47u 3.01n 0)

xo vdd 0 lsen lref en ibo osc_lc
vmeas lref in 0
xc vdd 0 in ibc ph1 ph2 y y comp_clk

vsd sd 0 0.44
xg1a sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg1b sd ph1 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg2a sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
xg2b sd ph2 sd 0 sg13_lv_nmos w=12u l=0.25u ng=4
cw1 ph1 0 50f
cw2 ph2 0 50f

.control
save v(vdd) v(ph1) v(ph2) v(lref) i(vmeas) i(vdd)
tran 100p 4u
let h = v(vdd)[0]/2
let ic = i(vmeas)
let dv = deriv(v(lref))
* duty from the averages of the phases over whole periods, near 2 us and at the end
let p1 = v(ph1)
let p2 = v(ph2)
meas tran s1 when p1=h rise=1 from=1.5u
meas tran s2 when p1=h rise=40 from=1.5u
meas tran e1 when p1=h rise=1 from=3u
meas tran e2 when p1=h rise=50 from=3u
meas tran a1 avg p1 from=s1 to=s2
meas tran a2 avg p2 from=s1 to=s2
meas tran b1 avg p1 from=e1 to=e2
meas tran b2 avg p2 from=e1 to=e2
let duty_2us_pct = 50 + 50*(a1 - a2)/v(vdd)[0]
let duty_pct = 50 + 50*(b1 - b2)/v(vdd)[0]
* delay at the end, from the c_comp current and from the quadrature of v(lref)
meas tran tu when ic=0 rise=1 from=3.9u
meas tran td when ic=0 fall=1 from=tu
meas tran qu when dv=0 rise=1 from=tu-10n
meas tran qd when dv=0 fall=1 from=td-10n
meas tran p1r when v(ph1)=h rise=1 from=tu-5n
meas tran p2f when v(ph2)=h fall=1 from=tu-5n
meas tran p2r when v(ph2)=h rise=1 from=td-5n
meas tran p1f when v(ph1)=h fall=1 from=td-5n
let delay_ps = (((p1r + p2f)/2 - tu) + ((p2r + p1f)/2 - td))/2*1e12
let delay_quad_ps = (((p1r + p2f)/2 - qu) + ((p2r + p1f)/2 - qd))/2*1e12
print duty_2us_pct duty_pct delay_ps delay_quad_ps
.endc
.end
