bias operating point
.include build/xschem/bias.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
vo1 vp1 ib_osc 0
vo2 vp1 ib_cmp 0
vo3 vp1 ib_ots 0
vo4 vp1 ib_otr 0
vp vp1 0 {vdd-0.5}
x1 vdd 0 ibias ib_osc ib_cmp ib_ots ib_otr vcm bias
.control
op
print v(vcm) v(vcm)/v(vdd) i(vo1) i(vo4) -i(vdd)
.endc
.end
