Rovant startup: oscillator from the settled disabled state; both TIAs from their stuck state at VDD
.param dl=0 lmis=0 code=32
.include benches/frontend.inc

vdd vdd 0 {vdd}

* IBIAS arrives after VDD
ib vdd ibias pwl(0 0 50n 10u)
rib vdd ibias 10meg

* 10 mV kick (470 fC on C_T) with EN low at 0.3 us; EN edge at 1 us with a 1 mV imbalance (47 fC)
ikick10 lref lsen pulse(0 4.7m 0.3u 10p 10p 100p 1)
ven en_drive 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_drive en 50
ikick lref lsen pulse(0 0.47m 1u 10p 10p 100p 1)

* uic: the operating point with EN low does not converge at slow_cold and -40 C, so the bench starts from zero
* with VDD on and lets the disabled state settle for 0.3 us; the TIA inputs and outputs start at VDD, as leakage
* leaves them before bias
.ic v(vosp)={vdd} v(vosn)={vdd} v(vorp)={vdd} v(vorn)={vdd}
.ic v(xdut.xsen.inp)={vdd} v(xdut.xsen.inn)={vdd} v(xdut.xref.inp)={vdd} v(xdut.xref.inn)={vdd}

* run cost as in the dout bench: trtol 20, a 0.2 ns maximum step, klu
.option method=gear reltol=1e-4 trtol=20 klu

.control
save v(en) v(lsen) v(lref) v(vosp) v(vosn) v(vorp) v(vorn) v(xdut.vcm) v(vdd)
* 4 us: the final amplitude and the TIAs' common mode are read over 3.5 to 4 us, 2.5 us after EN and 0.5 us after
* a start at the row's 2 us (the slowest corner starts in 0.82 us); 5 us cost 30% more CPU time and moved t90 by
* 12 ps (slow_cold, 85 C)
tran 0.1n 4u 0 0.2n uic
wrdata startup.txt v(en) v(lsen) v(lref) v(vosp) v(vosn) v(vorp) v(vorn) v(xdut.vcm) v(vdd)
.endc
.end
