* supply, bias and tank of the tia stability decks: a bias cell, so that every copy has its own 10 uA sink
vdd vdd 0 {vdd}
von on 0 {vdd}
ib1 vdd ibias1 10u
rb1 vdd ibias1 10meg
xb1 vdd 0 ibias1 ibs1 ibs2 ibs3 ibs4 vcm bias

* tank nodes at ac ground through the coil resistance; code 32
vlsen lsen_t 0 0.45
rlsen lsen_t lsen 1.571
vlref lref_t 0 0.45
rlref lref_t lref 1.571
vt5 t5 0 {vdd}
vt0 t0 0 0
