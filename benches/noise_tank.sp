Rovant noise: whole front end at one displacement, for the tank's amplitude and frequency and the outputs
.param dl=0 lmis=0 code=32 tstop=3.6u
.include benches/frontend.inc

* power-up from zero, as in the dout deck: the operating point of the whole front end does not converge at
* every corner and displacement
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias 10u
rib vdd ibias 10meg

* enable at 300 ns with a 1 mV tank imbalance (47 fC on C_T); the tank settles within 1.2 us of it
ven en_drive 0 pwl(0 0 300n 0 300.1n {vdd})
ren en_drive en 50
ikick lref lsen pulse(0 0.47m 300n 10p 10p 100p 1)

* displacement of this run, read back by the bench
vdl dl_nh 0 {dl*1e9}

* the dout deck's run settings (design failures, "Run cost"); klu in this transient only
.option method=gear reltol=1e-4 trtol=20 klu
.tran 0.1n {tstop} 2.4u 0.2n uic

.control
set num_threads=1
save v(lsen) v(lref) v(vosp) v(vosn) v(vorp) v(vorn) v(xdut.xosc.tail) v(dl_nh)
run
wrdata tank.txt v(lsen) v(lref) v(vosp) v(vosn) v(vorp) v(vorn) v(xdut.xosc.tail) v(dl_nh)
.endc
.end
