Rovant noise: both channels with the mixers held in each phase, .noise at the outputs and through the mixers
* sens_channel_split and ref_channel_split are the channels as netlisted without their mixer, whose S, P and N
* nets are their last three ports (the bench writes them: the mixer sits in this deck, so that an ammeter goes
* between the summing node and it); sens_channel_split is the schematic with its extraction's capacitance on S,
* INP, INN and the outputs
.param dl=0 cm=0.7 fsweep=50meg
.csparam fsweep={fsweep}
.include build/xschem/levels.spice

vdd vdd 0 {vdd}
vvcm vcm 0 {0.37*vdd}
* each OTA's bias current; the resistors are the decks' dc path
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

* next-stage loads
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p

* passive tank: coils with their series resistance, C_T; MID at the running tank's common mode (ac ground)
rsen lsen lsen_l 1.571
lsen lsen_l mid {100n+dl}
lref mid lref_l 100n
rref lref_l lref 1.571
ct lsen lref 47p
vmid mid 0 {cm}

* mixers held: each phase set below
vph1 ph1 0 0
vph2 ph2 0 0

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vosp vosn vcm ibs s_s p_s n_s sens_channel_split
xref vdd 0 lref ph1 ph2 vorp vorn vorp vorn vcm ibr s_r p_r n_r ref_channel_split

* ammeters from each summing node into its mixer, 1 V per A, and a test current into each mixer
vams s_s sm_s 0
hams isw_s 0 vams 1
xmxs sm_s p_s n_s ph1 ph2 0 mixer
iinj_s 0 sm_s dc 0 ac 1
vamr s_r sm_r 0
hamr isw_r 0 vamr 1
xmxr sm_r p_r n_r ph1 ph2 0 mixer
iinj_r 0 sm_r dc 0 ac 1

* the baseband runs have both mixers open: held, the off trim switches' leakage conductance from S to VSS (about
* 2 Mohm at fast_hot) would sit on one tia input and turn the output common mode's noise differential, which the
* clocked mixer moves to f_exc. the runs through the mixers hold each phase. each noise analysis leaves its
* densities in plot noise(2k-1) and its totals in noise(2k); the sweep through the mixer holds the first 39
* harmonics of f_exc
.control
set num_threads=1
let f1 = fsweep
let f39 = 39*fsweep
let hi = @vdd[dc]

noise v(vosp,vosn) iinj_s dec 20 10 3k 1
setplot noise1
set wr_vecnames
wrdata sen_bb.txt all
noise v(vorp,vorn) iinj_r dec 20 10 3k 1
setplot noise3
wrdata ref_bb.txt all
unset wr_vecnames

alter vph1 dc = hi
alter vph2 dc = 0
noise v(isw_s) iinj_s lin 39 $&f1 $&f39 1
setplot noise5
set wr_vecnames
wrdata sen_isw_1.txt all
unset wr_vecnames
alter iinj_s ac = 1
alter iinj_r ac = 0
ac dec 2 10 100
let zt = abs(v(vosp) - v(vosn))
wrdata sen_zt_1.txt zt
noise v(isw_r) iinj_r lin 39 $&f1 $&f39 1
setplot noise7
set wr_vecnames
wrdata ref_isw_1.txt all
unset wr_vecnames
alter iinj_r ac = 1
alter iinj_s ac = 0
ac dec 2 10 100
let zt = abs(v(vorp) - v(vorn))
wrdata ref_zt_1.txt zt

alter vph2 dc = hi
alter vph1 dc = 0
noise v(isw_s) iinj_s lin 39 $&f1 $&f39 1
setplot noise9
set wr_vecnames
wrdata sen_isw_2.txt all
unset wr_vecnames
alter iinj_s ac = 1
alter iinj_r ac = 0
ac dec 2 10 100
let zt = abs(v(vosp) - v(vosn))
wrdata sen_zt_2.txt zt
noise v(isw_r) iinj_r lin 39 $&f1 $&f39 1
setplot noise11
set wr_vecnames
wrdata ref_isw_2.txt all
unset wr_vecnames
alter iinj_r ac = 1
alter iinj_s ac = 0
ac dec 2 10 100
let zt = abs(v(vorp) - v(vorn))
wrdata ref_zt_2.txt zt
.endc
.end
