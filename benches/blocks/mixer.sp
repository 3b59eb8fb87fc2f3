mixer: R_on at V_GS = 0.63 VDD, and demodulation gain with clock edges into ideal virtual grounds
.include build/xschem/mixer.spice
.option method=gear reltol=1e-4
.param vcm={0.37*vdd}

* R_on of each switch: S at V_CM, gate at VDD, 1 mV across
vh hi 0 {vdd}
vsr sr 0 {vcm}
vpr pr sr 1m
vnr nr sr 1m
xr1 sr pr 0 hi 0 0 mixer
xr2 sr 0 nr 0 hi 0 mixer

* demodulation: 1 pF from a 0.3 V peak 50 MHz coil node into S, 1 pF from the other coil node's DC
* (the cancellation side), P and N held at V_CM by ideal virtual grounds
vsig lsen 0 dc 0.45 sin(0.45 0.3 50meg 0 0 0)
cin lsen s 1p
cdrr s 0 1p
vp p 0 {vcm}
vn n 0 {vcm}
x1 s p n ph1 ph2 0 mixer

* PH1 high while the input current is positive; 100 ps edges, 50 ps overlap at mid-swing; 100 ohm drivers
vph1 ph1s 0 pulse(0 {vdd} 14.925n 100p 100p 9.95n 20n)
vph2 ph2s 0 pulse(0 {vdd} 4.925n 100p 100p 9.95n 20n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100

.control
op
let ron1 = abs(1m/i(vpr))
let ron2 = abs(1m/i(vnr))
let ron_max = ron1 > ron2 ? ron1 : ron2
let ron_wcs = ron_max*2*pi*50e6*2e-12
echo "ron1_ohm = $&ron1"
echo "ron2_ohm = $&ron2"
echo "ron_wcs = $&ron_wcs"

tran 5p 200n 0 10p
meas tran ip avg i(vp) from=100n to=200n
meas tran in avg i(vn) from=100n to=200n
meas tran vs_pp pp v(s) from=100n to=200n
let gain = (ip - in)/(2*2*pi*50e6*1e-12*0.3/pi)
let vs_pp_mv = vs_pp*1e3
echo "gain = $&gain"
echo "vs_pp_mv = $&vs_pp_mv"
.endc
.end
