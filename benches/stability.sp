loop gain by tian's method: tia loops with the mixer held in each phase, and the comparator's input stage
.include build/xschem/bias.spice
.include build/xschem/ota.spice

* the tia is rebuilt here from the ota's two cells and the kit devices of tia.sch, because the probes must
* sit between the amplifier outputs and everything they drive (feedback network, loads and the cmfb sense).
* keep r_f, c_f, c_s and the cw_* estimates in step with tia.sch.
* ports: xp/xn amplifier side, yp/yn network side; s_p/s_n gate the mixer switches (vdd on, vss off)
.subckt tia_loop vdd vss s_p s_n xp xn yp yn
ibias vdd bref 10u
rbias vdd bref 10meg
xbias vdd vss bref nc_osc nc_cmp ib nc_otr vcm bias
xcore vdd vss inp inn xp xn vcm ib pd nr ota_core
xcmfb vdd vss yp yn vcm ib pd nr ota_cmfb
xr1 inp yn vss rppd w=0.5e-6 l=116.5e-6 m=1 b=0
xr2 inn yp vss rppd w=0.5e-6 l=116.5e-6 m=1 b=0
xc1 inp yn cap_cmim w=39.95e-6 l=39.95e-6 m=1
xc2 inn yp cap_cmim w=39.95e-6 l=39.95e-6 m=1
xc3 inp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xc4 inn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcw_inp inp vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcw_inn inn vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcw_outp yp vss cap_cmim w=4.4e-6 l=4.4e-6 m=1
xcw_outn yn vss cap_cmim w=4.4e-6 l=4.4e-6 m=1
* next stage
cloadp yp vss 1p
cloadn yn vss 1p
* summing node: c_in + c_drr (or c_ref + c_dummy), 2.0 pf behind the mixer switches
xsw_p s s_p inp vss sg13_lv_nmos w=12u l=0.25u ng=1 m=1
xsw_n s s_n inn vss sg13_lv_nmos w=12u l=0.25u ng=1 m=1
xcs s vss cap_cmim w=36.46e-6 l=36.46e-6 m=1
.ends

vdd vdd 0 {vdd}
von on 0 {vdd}

* loops 1, 2: ph1 (summing node on inp), differential and common mode
* loops 3, 4: ph2 (summing node on inn), differential and common mode
x1 vdd 0 on 0 x1p x1n y1p y1n tia_loop
x2 vdd 0 on 0 x2p x2n y2p y2n tia_loop
x3 vdd 0 0 on x3p x3n y3p y3n tia_loop
x4 vdd 0 0 on x4p x4n y4p y4n tia_loop

* loop 5: the comparator's resistive-feedback input stage, rebuilt from the kit devices of comp_clk.sch so
* that the probe sits between the inverter's drains and what they drive; keep sizes in step with comp_clk.sch.
* vc, which the duty loop holds at the gain stage's threshold, comes from a self-biased copy of that stage.
.subckt comp_loop vdd vss lref xa yb
xcc lref xin cap_cmim w=11.5e-6 l=11.5e-6 m=1
xcw1 xin vss cap_cmim w=1.8e-6 l=1.8e-6 m=1
xm1p xa xin vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xm1n xa xin vss vss sg13_lv_nmos w=8u l=0.2u ng=2 m=1
xrf yb xin vss rppd w=0.5e-6 l=40e-6 m=1 b=0
xcw2 yb vss cap_cmim w=1.8e-6 l=1.8e-6 m=1
xcl yb g2 cap_cmim w=16e-6 l=16e-6 m=1
xrb vc g2 vss rppd w=0.5e-6 l=42e-6 m=1 b=0
xcw3 g2 vss cap_cmim w=1.8e-6 l=1.8e-6 m=1
xm2p z2 g2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xm2n z2 g2 vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xm3p z3 z2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xm3n z3 z2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrp vc vc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
xrn vc vc vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
cvc vc vss 2p
.ends

* lref from the tank's common mode through the coil resistance
vlref lref_src 0 0.45
rlref lref_src lref 10
x5 vdd 0 lref x5p y5p comp_loop

* probes: series voltage source and shunt current source at each output, driven in anti-phase for
* the differential loop and in phase for the common-mode loop (which opens the cmfb sense too)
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
v5p y5p x5p dc 0 ac 1
i5p 0 x5p dc 0 ac 0

.control
op
ac dec 20 10 10g
foreach k 1 2 3 4
  alter v{$k}p acmag = 0
  alter v{$k}n acmag = 0
  alter i{$k}p acmag = 1
  alter i{$k}n acmag = 1
end
alter v5p acmag = 0
alter i5p acmag = 1
ac dec 20 10 10g

* middlebrook's general result from the two runs: t = (tv ti - 1)/(tv + ti + 2),
* tv = -v(x)/v(y) under voltage injection, ti = i(driver)/i(network) under current injection
let f = real(frequency)
let npts = length(f)
let pmmin = 1000
let ugfmin = -1
let bad = 0
foreach k 1 2 3 4 5
  if $k = 5
    let tv = -ac1.v(x5p)/ac1.v(y5p)
    let ilp = -i(v5p)
    let ti = (1 - ilp)/ilp
  else
    if $k = 1 or $k = 3
      let sg = -1
    else
      let sg = 1
    end
    let vx = ac1.v(x{$k}p) + sg*ac1.v(x{$k}n)
    let vy = ac1.v(y{$k}p) + sg*ac1.v(y{$k}n)
    let ilp = -i(v{$k}p)
    let iln = -i(v{$k}n)
    let tv = -vx/vy
    let ti = ((1 - ilp) + sg*(sg - iln))/(ilp + sg*iln)
  end
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  if $k = 1
    let a0 = tdb[0]
  end
  * first fall through 0 db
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
  * a loop without a crossing, or with positive feedback at low frequency, fails the run
  if ix < 0
    let bad = bad + 1
    echo "loop $k: no unity-gain crossing"
  else
    if abs(tph[0]) > 45
      let bad = bad + 1
      echo "loop $k: not negative feedback at low frequency"
    else
      let r = tdb[ix-1]/(tdb[ix-1] - tdb[ix])
      let fu = f[ix-1]*(f[ix]/f[ix-1])^r
      let pm = 180 + tph[ix-1] + r*(tph[ix] - tph[ix-1])
      let gmar = 0
      let j = ix
      while j < npts
        if gmar = 0
          if tph[j] < -180
            let gmar = -tdb[j]
          end
        end
        let j = j + 1
      end
      if gmar = 0
        echo "loop $k: unity gain at $&fu Hz, phase margin $&pm deg, phase never reaches -180 deg"
      else
        echo "loop $k: unity gain at $&fu Hz, phase margin $&pm deg, gain margin $&gmar dB"
      end
      if pm < pmmin
        let pmmin = pm
        let ugfmin = fu
      end
    end
  end
end

if bad > 0
  echo "stability: $&bad loop(s) not measured, no figures"
else
  let ugf_mhz = ugfmin/1e6
  echo "pm_deg = $&pmmin"
  echo "ugf_mhz = $&ugf_mhz"
  echo "a0_db = $&a0"
end
.endc
.end
