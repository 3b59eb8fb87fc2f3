Rovant stability: the clock comparator's resistive-feedback input stage, split between its inverter and rf
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
xb vdd 0 ibias nc_osc ibc nc_ots nc_otr vcm bias
rnc1 vdd nc_osc 100k
rnc2 vdd nc_ots 100k
rnc3 vdd nc_otr 100k

* lref at ac ground through the coil resistance
vlref lref_t 0 0.45
rlref lref_t lref 1.571
xc vdd 0 lref ibc ph1 ph2 x1p y1p comp_clk

* without the clock the duty loop holds the gain stage at its threshold, a dc point of such loop gain that
* ngspice reaches it only through its transient fallback at slow_cold and -40 c. 10 kohm across the phases,
* four stages behind the input stage, lowers that gain so that source stepping finds the point
rph ph1 ph2 10k

* probe between the inverter's drains (ya) and rf, c_l and the wire (y)
v1p y1p x1p dc 0 ac 1
i1p 0 x1p dc 0 ac 0

.control
set loops = ( 1 )
let sg1 = 0

.endc
.include benches/tian.inc
.end
