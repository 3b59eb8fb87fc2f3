Rovant model runs: the tank and the clock, whole front end at one dL and code 32
.param dl=0 lmis=0 code=32
.include benches/frontend.inc

vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias 10u
rib vdd ibias 10meg

* enable at 300 ns with a 1 mV tank imbalance (47 fC on C_T)
ven en_drive 0 pwl(0 0 300n 0 300.1n {vdd})
ren en_drive en 50
ikick lref lsen pulse(0 0.47m 300n 10p 10p 100p 1)

.option method=gear reltol=1e-4 trtol=20 klu

.control
save v(lsen) v(lref) v(xdut.ph1) v(xdut.ph2)
tran 0.1n 3.5u 2.4u 0.2n uic
wrdata tank.txt v(lsen) v(lref) v(xdut.ph1) v(xdut.ph2)
.endc
.end
