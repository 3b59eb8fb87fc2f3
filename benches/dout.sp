Rovant dout: whole front end at one displacement; coil mismatch and TRIM code by parameter
.param dl=0 lmis=0 code=32
.include benches/frontend.inc

* power-up from zero: the operating point of the whole front end does not converge at every corner and
* displacement, and ngspice's transient fallback fails with it
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias 10u
rib vdd ibias 10meg

* enable at 300 ns with a 1 mV tank imbalance (47 fC on C_T)
ven en_drive 0 pwl(0 0 300n 0 300.1n {vdd})
ren en_drive en 50
ikick lref lsen pulse(0 0.47m 300n 10p 10p 100p 1)

* parameters of this run, read back by the measurement
vdl dl_nh 0 {dl*1e9}
vlmis lmis_nh 0 {lmis*1e9}
vcode code 0 {code}

* run cost (design failures, "Run cost"): trtol 20 widens the steps at the clock edges, the 0.2 ns maximum step
* keeps 100 points a period of f_exc; together they move D_out by under 0.1% FS. the trapezoidal rule, 17 to 21%
* cheaper, stopped at clock edges (timestep too small) with and without xmu 0.499 (design failures, "CI time over
* its budget"). this line follows signoff's options and wins; klu is for transients only, never a .noise run
.option method=gear reltol=1e-4 trtol=20 klu

.control
save v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.xsen.inp) v(xdut.xsen.inn) i(vdd) v(dl_nh) v(lmis_nh) v(code)
tran 0.1n 10u 5.9u 0.2n uic
let idd = -i(vdd)
wrdata dout.txt v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.xsen.inp) v(xdut.xsen.inn) idd v(dl_nh) v(lmis_nh) v(code)
.endc
.end
