* whole front end on its bench: supply, bias pin, coils and tank, trim code, output loads
* needs the parameters dl, lmis and code, and the nodes vdd, en and ibias driven by the deck
.include build/xschem/levels.spice

* coils, tank capacitor and MID capacitor, off chip
lsen lsen_l mid {100n+dl+lmis}
rsen lsen lsen_l 1.571
lref mid lref_l 100n
rref lref_l lref 1.571
ct lsen lref 47p
cmid mid 0 1n

* trim code, bit by bit, through 1 kohm
vt5 t5 0 {vdd*floor(code/32)}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut vdd 0 lsen lref en ibias trim5 trim4 trim3 trim2 trim1 trim0 vosp vosn vorp vorn rovant_fe

* next-stage loads
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p
