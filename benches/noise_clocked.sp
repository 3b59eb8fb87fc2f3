Rovant noise: both channels clocked on driven coil nodes: G_lf from an offset step, then the ratio against amplitude
* sens_channel_split and ref_channel_split as in the held-phase deck (written by the bench); each mixer sits in
* this deck with a voltage step in series with its P pin, so that the switched summing node sees an offset
* from the tia's inputs
* the coil nodes carry the fundamentals of a whole-circuit run: V_LREF = cm - aref sin, V_LSEN = cm + asi sin +
* asq cos; at t1 the steps rise to vstep, at t2 they return to zero and both amplitudes rise by the factor ka
.param fexc=50meg cm=0.7 aref=0.29 asi=0 asq=0 vstep=1m ka=1.04 t1=1.5u t2=2.7u t3=3.9u
.include build/xschem/levels.spice

vdd vdd 0 {vdd}
vvcm vcm 0 {0.37*vdd}
ibs ibs 0 10u
rbs vdd ibs 10meg
ibr ibr 0 10u
rbr vdd ibr 10meg

* code 32
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

* coil nodes through the coils' 1.571 ohm
vk k 0 pwl(0 1 {t2} 1 {t2+20n} {ka})
bsen lsen0 0 v = {cm} + v(k)*({asi}*sin(2*pi*{fexc}*time) + {asq}*cos(2*pi*{fexc}*time))
rsen lsen0 lsen 1.571
bref lref0 0 v = {cm} - v(k)*{aref}*sin(2*pi*{fexc}*time)
rref lref0 lref 1.571

* PH1 high while the reference current is positive (T/4 to 3T/4), PH2 high at t = 0; 100 ps edges crossing
* mid-swing 25 ps outside those instants, so the phases overlap by 50 ps
vph1 ph1s 0 pulse(0 {vdd} {0.25/fexc-75p} 100p 100p {0.5/fexc-50p} {1/fexc})
vph2 ph2s 0 pulse({vdd} 0 {0.25/fexc-25p} 100p 100p {0.5/fexc-150p} {1/fexc})
rph1 ph1s ph1 100
rph2 ph2s ph2 100

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vosp vosn vcm ibs s_s p_s n_s sens_channel_split
xref vdd 0 lref ph1 ph2 vorp vorn vorp vorn vcm ibr s_r p_r n_r ref_channel_split
xmxs s_s pm_s n_s ph1 ph2 0 mixer
vos_s pm_s p_s pwl(0 0 {t1} 0 {t1+1n} {vstep} {t2} {vstep} {t2+1n} 0)
xmxr s_r pm_r n_r ph1 ph2 0 mixer
vos_r pm_r p_r pwl(0 0 {t1} 0 {t1+1n} {vstep} {t2} {vstep} {t2+1n} 0)

* trtol 20 as in the whole-circuit decks: G_lf moves by 0.02%, D_out per ln A by 0.2%
.option method=gear reltol=1e-4 trtol=20
.tran 50p {t3+2n}

.control
set num_threads=1
save v(vosp) v(vosn) v(vorp) v(vorn)
run
let vs = v(vosp) - v(vosn)
let vr = v(vorp) - v(vorn)
wrdata clocked.txt vs vr
.endc
.end
