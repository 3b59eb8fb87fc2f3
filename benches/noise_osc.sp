Rovant noise: osc_lc's tail current noise at the running tank's operating point
* the coil nodes are held where the running tank's tail sees its mean drain voltage: the common mode plus and
* minus 2/pi of each node's amplitude, the mean of the higher node (the pair's common source follows it)
.param cm=0.7 asen=0.29 aref=0.29
vdd vdd 0 {vdd}
* ac 1: the noise analysis's input source
ib vdd ibias dc 10u ac 1
rib vdd ibias 10meg
* the other bias outputs sink their currents from VDD
xbias vdd 0 ibias ib_osc vdd vdd vdd vcm bias

* 0.63662 is 2/pi
vsen lsen 0 {cm + 0.63662*asen}
vref lref 0 {cm - 0.63662*aref}
ven en 0 {vdd}
xosc vdd vsso lsen lref en ib_osc osc_lc

* ammeter on osc_lc's VSS pin, 1 V per A: the tail current and its mirror's reference current
vamm vsso 0 0
hamm itail 0 vamm 1

.control
set num_threads=1
op
let itail_dc = i(vamm)
let iref_dc = @n.xosc.xmbn.nsg13_lv_nmos[ids]
let vtail = v(xosc.tail)
let vds_margin = v(xosc.tail) - @n.xosc.xmt.nsg13_lv_nmos[vdss]
echo "itail_dc = $&itail_dc"
echo "iref_dc = $&iref_dc"
echo "vtail = $&vtail"
echo "vds_margin = $&vds_margin"
noise v(itail) ib dec 20 10 3k 1
setplot noise1
set wr_vecnames
wrdata tail.txt onoise_spectrum
.endc
.end
