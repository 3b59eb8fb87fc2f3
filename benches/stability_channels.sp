Rovant stability: tia loops of both channels, split at their amplifier outputs, with the mixer held in each phase
.include build/xschem/levels.spice
.include benches/loop_bench.inc
.include benches/sens_loops.inc

* loops 5 to 8: the reference channel, as the sensor's 1 to 4
ib2 vdd ibias2 10u
rb2 vdd ibias2 10meg
xb2 vdd 0 ibias2 ibr1 ibr2 ibr3 ibr4 vcmr bias
xr5 vdd 0 lref on 0 x5p x5n y5p y5n vcm ibr1 ref_channel
xr6 vdd 0 lref on 0 x6p x6n y6p y6n vcm ibr2 ref_channel
xr7 vdd 0 lref 0 on x7p x7n y7p y7n vcm ibr3 ref_channel
xr8 vdd 0 lref 0 on x8p x8n y8p y8n vcm ibr4 ref_channel
cl5p y5p 0 1p
cl5n y5n 0 1p
cl6p y6p 0 1p
cl6n y6n 0 1p
cl7p y7p 0 1p
cl7n y7n 0 1p
cl8p y8p 0 1p
cl8n y8n 0 1p
v5p y5p x5p dc 0 ac 1
v5n y5n x5n dc 0 ac 1 180
i5p 0 x5p dc 0 ac 0
i5n 0 x5n dc 0 ac 0 180
v6p y6p x6p dc 0 ac 1
v6n y6n x6n dc 0 ac 1
i6p 0 x6p dc 0 ac 0
i6n 0 x6n dc 0 ac 0
v7p y7p x7p dc 0 ac 1
v7n y7n x7n dc 0 ac 1 180
i7p 0 x7p dc 0 ac 0
i7n 0 x7n dc 0 ac 0 180
v8p y8p x8p dc 0 ac 1
v8n y8n x8n dc 0 ac 1
i8p 0 x8p dc 0 ac 0
i8n 0 x8n dc 0 ac 0
.nodeset v(x5p)={0.37*vdd} v(x5n)={0.37*vdd} v(x6p)={0.37*vdd} v(x6n)={0.37*vdd}
.nodeset v(x7p)={0.37*vdd} v(x7n)={0.37*vdd} v(x8p)={0.37*vdd} v(x8n)={0.37*vdd}
.nodeset v(xr5.inp)={0.37*vdd} v(xr5.inn)={0.37*vdd} v(xr6.inp)={0.37*vdd} v(xr6.inn)={0.37*vdd}
.nodeset v(xr7.inp)={0.37*vdd} v(xr7.inn)={0.37*vdd} v(xr8.inp)={0.37*vdd} v(xr8.inn)={0.37*vdd}

.control
set loops = ( 1 2 3 4 5 6 7 8 )
let sg1 = -1
let sg2 = 1
let sg3 = -1
let sg4 = 1
let sg5 = -1
let sg6 = 1
let sg7 = -1
let sg8 = 1
.endc
.include benches/tian.inc
.end
