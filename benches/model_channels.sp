Rovant model runs: the front end on driven coil nodes, the mixers switching from its own comparator
* seven segments, each a drive (sensor in-phase and quadrature amplitude) and a code; the outputs settle for
* 4 us in the first and 1.5 us (10 time constants) in the others, and the last 0.5 us of each is measured
* (benches/model.py)
.param fexc=50meg aref=0.3
.param as0=0.3 as1=0.3 as2=0.3 as3=0.3 as4=0.3 as5=0.3 as6=0.3
.param aq0=0 aq1=0 aq2=0 aq3=0 aq4=0 aq5=0 aq6=0
.param code0=32 code1=32 code2=32 code3=32 code4=32 code5=32 code6=32
.func bit(c, d) {vdd*(floor(c/d) - 2*floor(c/(2*d)))}
.include build/xschem/levels.spice

vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias 10u
rib vdd ibias 10meg
ven en 0 pwl(0 0 100n {vdd})

* coil nodes through the coils' 1.571 ohm: V_LSEN in phase with sin, V_LREF in anti-phase, 0.45 V common mode
vas as 0 pwl(0 {as0} 4.5u {as0} 4.52u {as1} 6.5u {as1} 6.52u {as2} 8.5u {as2} 8.52u {as3} 10.5u {as3} 10.52u {as4}
+ 12.5u {as4} 12.52u {as5} 14.5u {as5} 14.52u {as6})
vaq aq 0 pwl(0 {aq0} 4.5u {aq0} 4.52u {aq1} 6.5u {aq1} 6.52u {aq2} 8.5u {aq2} 8.52u {aq3} 10.5u {aq3} 10.52u {aq4}
+ 12.5u {aq4} 12.52u {aq5} 14.5u {aq5} 14.52u {aq6})
bsen lsen0 0 v = 0.45 + v(as)*sin(2*pi*{fexc}*time) + v(aq)*cos(2*pi*{fexc}*time)
vsen lsen1 lsen0 0
rsen lsen1 lsen 1.571
vref lref0 0 sin(0.45 {-aref} {fexc} 0 0 0)
rref lref0 lref 1.571

* trim code of each segment, bit by bit, through 1 kohm
vt5 t5 0 pwl(0 {bit(code0,32)} 4.5u {bit(code0,32)} 4.52u {bit(code1,32)} 6.5u {bit(code1,32)} 6.52u {bit(code2,32)}
+ 8.5u {bit(code2,32)} 8.52u {bit(code3,32)} 10.5u {bit(code3,32)} 10.52u {bit(code4,32)} 12.5u {bit(code4,32)} 12.52u {bit(code5,32)}
+ 14.5u {bit(code5,32)} 14.52u {bit(code6,32)})
vt4 t4 0 pwl(0 {bit(code0,16)} 4.5u {bit(code0,16)} 4.52u {bit(code1,16)} 6.5u {bit(code1,16)} 6.52u {bit(code2,16)}
+ 8.5u {bit(code2,16)} 8.52u {bit(code3,16)} 10.5u {bit(code3,16)} 10.52u {bit(code4,16)} 12.5u {bit(code4,16)} 12.52u {bit(code5,16)}
+ 14.5u {bit(code5,16)} 14.52u {bit(code6,16)})
vt3 t3 0 pwl(0 {bit(code0,8)} 4.5u {bit(code0,8)} 4.52u {bit(code1,8)} 6.5u {bit(code1,8)} 6.52u {bit(code2,8)}
+ 8.5u {bit(code2,8)} 8.52u {bit(code3,8)} 10.5u {bit(code3,8)} 10.52u {bit(code4,8)} 12.5u {bit(code4,8)} 12.52u {bit(code5,8)}
+ 14.5u {bit(code5,8)} 14.52u {bit(code6,8)})
vt2 t2 0 pwl(0 {bit(code0,4)} 4.5u {bit(code0,4)} 4.52u {bit(code1,4)} 6.5u {bit(code1,4)} 6.52u {bit(code2,4)}
+ 8.5u {bit(code2,4)} 8.52u {bit(code3,4)} 10.5u {bit(code3,4)} 10.52u {bit(code4,4)} 12.5u {bit(code4,4)} 12.52u {bit(code5,4)}
+ 14.5u {bit(code5,4)} 14.52u {bit(code6,4)})
vt1 t1 0 pwl(0 {bit(code0,2)} 4.5u {bit(code0,2)} 4.52u {bit(code1,2)} 6.5u {bit(code1,2)} 6.52u {bit(code2,2)}
+ 8.5u {bit(code2,2)} 8.52u {bit(code3,2)} 10.5u {bit(code3,2)} 10.52u {bit(code4,2)} 12.5u {bit(code4,2)} 12.52u {bit(code5,2)}
+ 14.5u {bit(code5,2)} 14.52u {bit(code6,2)})
vt0 t0 0 pwl(0 {bit(code0,1)} 4.5u {bit(code0,1)} 4.52u {bit(code1,1)} 6.5u {bit(code1,1)} 6.52u {bit(code2,1)}
+ 8.5u {bit(code2,1)} 8.52u {bit(code3,1)} 10.5u {bit(code3,1)} 10.52u {bit(code4,1)} 12.5u {bit(code4,1)} 12.52u {bit(code5,1)}
+ 14.5u {bit(code5,1)} 14.52u {bit(code6,1)})
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut vdd 0 lsen lref en ibias trim5 trim4 trim3 trim2 trim1 trim0 vosp vosn vorp vorn rovant_fe

cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

* the whole-circuit decks' settings (design failures, "Run cost")
.option method=gear reltol=1e-4 trtol=20 klu

.control
save v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.ph1) v(xdut.ph2) i(vsen) i(vref)
tran 0.1n 16.5u 3.9u 0.2n uic
wrdata channels.txt v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.ph1) v(xdut.ph2) i(vsen) i(vref)
.endc
.end
