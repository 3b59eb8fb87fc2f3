Rovant dout: whole front end at one displacement; coil mismatch and TRIM code by parameter
.param dl=0 lmis=0 code=32
.include benches/frontend.inc

ib vdd ibias 10u
rib vdd ibias 10meg

* enable at 20 ns with a 1 mV tank imbalance (47 fC on C_T)
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_drive en 50
ikick lref lsen pulse(0 0.47m 20n 10p 10p 100p 1)

* parameters of this run, read back by the measurement
vdl dl_nh 0 {dl*1e9}
vlmis lmis_nh 0 {lmis*1e9}
vcode code 0 {code}

.control
save v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.xsen.inp) v(xdut.xsen.inn) i(vdd) v(dl_nh) v(lmis_nh) v(code)
tran 0.1n 10u 5.9u
let idd = -i(vdd)
wrdata dout.txt v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.xsen.inp) v(xdut.xsen.inn) idd v(dl_nh) v(lmis_nh) v(code)
.endc
.end
