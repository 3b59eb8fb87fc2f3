* the sensor channel's tia loops, probed between its split pins: oap/oan (amplifier) and vosp/vosn (network:
* r_f, c_f, cmfb sense, next-stage load). loops 1, 2 in ph1, 3, 4 in ph2; odd differential, even common mode.
* needs vdd, on (at vdd), lsen, lref, t5 (at vdd), t0 (at 0), vcm and the sinks ibs1 to ibs4
xs1 vdd 0 lsen lref on 0 t5 t0 t0 t0 t0 t0 x1p x1n y1p y1n vcm ibs1 sens_channel
xs2 vdd 0 lsen lref on 0 t5 t0 t0 t0 t0 t0 x2p x2n y2p y2n vcm ibs2 sens_channel
xs3 vdd 0 lsen lref 0 on t5 t0 t0 t0 t0 t0 x3p x3n y3p y3n vcm ibs3 sens_channel
xs4 vdd 0 lsen lref 0 on t5 t0 t0 t0 t0 t0 x4p x4n y4p y4n vcm ibs4 sens_channel

* next-stage loads
cl1p y1p 0 1p
cl1n y1n 0 1p
cl2p y2p 0 1p
cl2n y2n 0 1p
cl3p y3p 0 1p
cl3n y3n 0 1p
cl4p y4p 0 1p
cl4n y4n 0 1p

* probes: anti-phase for the differential loops, in phase for the common-mode loops (which open the cmfb too)
v1p y1p x1p dc 0 ac 1
v1n y1n x1n dc 0 ac 1 180
i1p 0 x1p dc 0 ac 0
i1n 0 x1n dc 0 ac 0 180
v2p y2p x2p dc 0 ac 1
v2n y2n x2n dc 0 ac 1
i2p 0 x2p dc 0 ac 0
i2n 0 x2n dc 0 ac 0
v3p y3p x3p dc 0 ac 1
v3n y3n x3n dc 0 ac 1 180
i3p 0 x3p dc 0 ac 0
i3n 0 x3n dc 0 ac 0 180
v4p y4p x4p dc 0 ac 1
v4n y4n x4n dc 0 ac 1
i4p 0 x4p dc 0 ac 0
i4n 0 x4n dc 0 ac 0

* the operating point at -40 c is hard to find from zero: start every tia node at v_cm
.nodeset v(x1p)={0.37*vdd} v(x1n)={0.37*vdd} v(x2p)={0.37*vdd} v(x2n)={0.37*vdd}
.nodeset v(x3p)={0.37*vdd} v(x3n)={0.37*vdd} v(x4p)={0.37*vdd} v(x4n)={0.37*vdd}
.nodeset v(xs1.inp)={0.37*vdd} v(xs1.inn)={0.37*vdd} v(xs2.inp)={0.37*vdd} v(xs2.inn)={0.37*vdd}
.nodeset v(xs3.inp)={0.37*vdd} v(xs3.inn)={0.37*vdd} v(xs4.inp)={0.37*vdd} v(xs4.inn)={0.37*vdd}
