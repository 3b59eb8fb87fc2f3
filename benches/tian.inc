* loop gain by tian's method, shared by the stability decks. the deck sets, in a control block before this one:
*   set loops = ( 1 2 ... )         loop numbers
*   let sg<k> = -1 | 1 | 0           differential pair, common-mode pair, single-ended probe
* and a node vcm, the common mode that every pair loop's amplifier outputs must sit at. failed checks are counted
* in the shell variable nbad, since a vector belongs to the plot that was current when it was made
* and for loop k the probe v<k>p from y<k>p (network side) to x<k>p (amplifier side), dc 0 ac 1, with i<k>p into
* x<k>p, dc 0 ac 0; a pair also has v<k>n and i<k>n, with ac phase 180 on the n side of a differential loop.
.control
* operating point: every pair settled at v_cm, none stuck at a rail; the loop gain of a stuck state is no figure
op
set nbad = 0
foreach k $loops
  if sg$k = 0
    let out = v(x{$k}p)/v(vdd)
    echo "loop $k: operating point: amplifier output at $&out of vdd"
    if out < 0.25 or out > 0.75
      let nb = $nbad + 1
      set nbad = "$&nb"
      echo "loop $k: amplifier output not inside the supply: not a settled state"
    end
  else
    let cm = (v(x{$k}p) + v(x{$k}n))/2
    let cm_err_mv = 1e3*(cm - v(vcm))
    let dm_mv = 1e3*(v(x{$k}p) - v(x{$k}n))
    echo "loop $k: operating point: output common mode $&cm V, $&cm_err_mv mV from v_cm, differential $&dm_mv mV"
    if abs(cm_err_mv) > 30
      let nb = $nbad + 1
      set nbad = "$&nb"
      echo "loop $k: output common mode off v_cm: not a settled state"
    end
    if abs(dm_mv) > 30
      let nb = $nbad + 1
      set nbad = "$&nb"
      echo "loop $k: differential output over 30 mV: a stuck state"
    end
  end
end

ac dec 20 10 10g
foreach k $loops
  alter v{$k}p acmag = 0
  alter i{$k}p acmag = 1
  if abs(sg$k) > 0
    alter v{$k}n acmag = 0
    alter i{$k}n acmag = 1
  end
end
ac dec 20 10 10g

* middlebrook's general result from the two runs: t = (tv ti - 1)/(tv + ti + 2),
* tv = -v(x)/v(y) under voltage injection, ti = i(driver)/i(network) under current injection
let f = real(frequency)
let npts = length(f)
let pmmin = 1000
let ugfmin = -1
let gmmin = 1000
let a0 = 0
let first = 1
foreach k $loops
  let sg = sg$k
  if sg = 0
    let tv = -ac1.v(x{$k}p)/ac1.v(y{$k}p)
    let ilp = -i(v{$k}p)
    let ti = (1 - ilp)/ilp
  else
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
  let lf = tdb[0]
  if first = 1
    let a0 = lf
    let first = 0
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

  * a common-mode loop under 20 db at low frequency is not the cmfb loop: the probe missed it
  if sg = 1
    if lf < 20
      let nb = $nbad + 1
      set nbad = "$&nb"
      echo "loop $k: common-mode loop gain $&lf dB at low frequency, under 20 dB: the cmfb loop is not opened"
    end
  end
  if ix < 0
    let nb = $nbad + 1
    set nbad = "$&nb"
    echo "loop $k: no unity-gain crossing"
  else
    if abs(tph[0]) > 45
      let nb = $nbad + 1
      set nbad = "$&nb"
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
        echo "loop $k: low-frequency gain $&lf dB, unity gain at $&fu Hz, phase margin $&pm deg, phase never reaches -180 deg"
      else
        echo "loop $k: low-frequency gain $&lf dB, unity gain at $&fu Hz, phase margin $&pm deg, gain margin $&gmar dB"
        if gmar < gmmin
          let gmmin = gmar
        end
      end
      if pm < pmmin
        let pmmin = pm
        let ugfmin = fu
      end
    end
  end
end

if $nbad > 0
  echo "stability: $nbad check(s) failed, no figures"
else
  let ugf_mhz = ugfmin/1e6
  echo "pm_deg = $&pmmin"
  echo "ugf_mhz = $&ugf_mhz"
  echo "a0_db = $&a0"
  if gmmin < 1000
    echo "gm_db = $&gmmin"
  else
    echo "stability: no loop's phase reaches -180 deg, so no gain margin"
  end
end
.endc
