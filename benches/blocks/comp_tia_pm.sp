comp_clk input stage: loop gain of the resistive-feedback inverter by tian's method
.include build/xschem/comp_clk.spice

* the input stage is rebuilt here from the kit devices of comp_clk.sch, because the probe must sit
* between the inverter's drains and everything they drive (rf, the lead capacitor, wire);
* keep sizes in step with comp_clk.sch
vdd vdd 0 {vdd}
vin inx 0 0.45
rin inx in 10
xcc in x cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcw1 x 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xm1p ya x vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xm1n ya x 0 0 sg13_lv_nmos w=8u l=0.2u ng=2 m=1
xrf yb x 0 rppd w=0.5e-6 l=40e-6 m=1 b=0
xcw2 yb 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcl yb g2 cap_cmim w=16e-6 l=16e-6 m=1
xrb vc g2 0 rppd w=0.5e-6 l=42e-6 m=1 b=0
xcw3 g2 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
xm2p z2 g2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xm2n z2 g2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xm3p z3 z2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xm3n z3 z2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* vc: the duty loop holds the gain stage at its own threshold; a self-biased copy of it stands in
xrp vc vc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xrn vc vc 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 m=1
ci vc 0 2p

* probe: series voltage source and shunt current source at the inverter output (ya amplifier side, yb network)
vp yb ya dc 0 ac 1
ip 0 ya dc 0 ac 0

.control
op
print v(x) v(ya)
ac dec 20 1meg 100g
alter vp acmag = 0
alter ip acmag = 1
ac dec 20 1meg 100g

* middlebrook's general result from the two runs: t = (tv ti - 1)/(tv + ti + 2)
let f = real(frequency)
let npts = length(f)
let tv = -ac1.v(ya)/ac1.v(yb)
let il = -i(vp)
let ti = (1 - il)/il
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let a0_db = tdb[0]
let ix = -1
let j = 1
while j < npts
  if ix < 0
    if tdb[j-1] >= 0
      if tdb[j] < 0
        let ix = j
      end
    end
  end
  let j = j + 1
end
if ix < 0
  echo "tia loop: no unity-gain crossing, no figures"
else
  if abs(tph[0]) > 45
    echo "tia loop: not negative feedback at low frequency, no figures"
  else
    let r = tdb[ix-1]/(tdb[ix-1] - tdb[ix])
    let fu = f[ix-1]*(f[ix]/f[ix-1])^r
    let pm_deg = 180 + tph[ix-1] + r*(tph[ix] - tph[ix-1])
    let ugf_mhz = fu/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
    echo "a0_db = $&a0_db"
  end
end
.endc
.end
