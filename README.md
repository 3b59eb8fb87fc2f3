# Rovant

Rovant is an eddy-current displacement front end in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C).
An LC oscillator near 50 MHz drives a sensor coil and a shielded reference coil in series. Capacitors turn the coil
voltages into currents, and the reference coil's anti-phase current, taken through a trimmed capacitor, cancels
the stand-off at the sensor TIA's virtual ground. A current comparator on the reference coil makes the mixing
clock, NMOS switching mixers demodulate, and two TIAs give

    D_out = Vo,sen / Vo,ref = dL / (beta Lref),   beta = 0.1, Lref = 100 nH, full scale D_out = 1 at dL = 10 nH.

The technique follows "A 0.6nm Resolution 19.8mW Eddy-Current Displacement Sensor Interface with 126MHz
Excitation" (V. Chaturvedi, M. R. Nabavi, J. Vogel, K. A. A. Makinwa, S. Nihtianov, ISSCC 2017, paper 9.9),
rebuilt at 1.2 V with a plain two-stage Miller OTA and a 6-bit cancellation array.

```
                 C_in 1.00 pF                               R_f 60k || C_f 2.4 pF
   LSEN ---+-------||-------+ S_sen                        +---/\/\---||---+
           |                +--[mixer, crossed]--[ OTA ]---+--------------- VOSP / VOSN
  osc_lc   |  C_drr 0.92 pF + trim_array (TRIM[5:0])
  (EN, IB) +-- LREF ---||---+
           |
   LREF ---+--||-- C_ref 0.10 pF -- S_ref --[mixer]--[ OTA ]-------------- VORP / VORN
           |      (C_dummy 1.98 pF to VSS)
           +--||-- C_comp 0.2 pF -- comp_clk --> PH1, PH2 (both mixers)
   IBIAS (10 uA) -- bias --> tail, comparator and OTA currents; V_CM = 0.37 VDD
```

## Results

All figures are from the schematic (xschem netlists with estimated wire loads, no layout yet), from one whole
`signoff run signoff/rovant.toml` in a fresh clone (the run of `.ci/run`), bench and corner as named. Corners are
tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res/cap wcs) and fast_hot (ff, 1.32 V, 85 C, res/cap bcs). The
rows that are not met stand in `signoff/pending` with their reasons.

| row (limit) | figure | run | status |
|---|---|---|---|
| transfer_tt (within 3 %FS) | -1.26, -0.64, +0.02, +0.65, +1.17 %FS at -10, -5, 0, +5, +10 nH | dout, tt | met |
| dout_p5_tt (0.45 to 0.55) | 0.507 | dout, tt | met |
| dout_p5_high, dout_p5_low (0.45 to 0.55) | 0.507 (tt), 0.507 (slow_cold), 0.500 (fast_hot) | dout, every corner | met |
| ratiometric stability (0.98 to 1.02 of tt) | 1.002 (slow_cold), 0.987 (fast_hot) | dout, every corner | met |
| offset after trim (within 2 %FS) | -0.87 / +0.93 (tt), -1.15 / +0.94 (slow_cold), -0.28 / +0.18 (fast_hot) %FS at -6 / +6 nH | trim, every corner, lmis = -6 and +6 nH, code 8 and 56 from the nominal rule (the model search is not built) | met with the nominal-rule code |
| offset over mismatch (within 2 %FS) | -0.80 to -0.11 %FS at -6 nH, +0.90 to +1.71 %FS at +6 nH | trim, tt, six fixed-seed samples, nominal-rule code | met with the nominal-rule code |
| offset before trim (printed) | -60.8 / +60.8 (tt), -61.2 / +60.9 (slow_cold), -60.1 / +59.9 (fast_hot) %FS | trim, every corner | stretch, printed |
| resolution (at most 2 pH; an estimate) | 1.89 (tt), 1.66 (slow_cold), 2.30 (fast_hot) pH | noise, every corner | not met at fast_hot |
| resolution stretch (1 pH; an estimate) | as above | noise | stretch, not met |
| stability (at least 55 deg) | 61.9 deg least, fast_hot at 85 C (TIA common-mode loop); comparator input stage 65 deg or more | stability, every corner, -40 and 85 C | met |
| start-up t90 (at most 2 us) | 0.52 to 1.17 us (slowest: slow_cold at 85 C); the kick with EN low decays and both TIAs leave their stuck state at every corner and temperature | startup, every corner, -40 and 85 C | met |
| power (at most 10 mA) | 3.53 mA | dout, tt, dL = 0 | met |
| clock duty (49.8 to 50.2 %, the project's own row) | 50.03 (tt), 50.07 (slow_cold), 49.98 (fast_hot) % | clock, every corner | met |
| linearity, model agreement, logic bench, route, slack | not built | | pending |

The offset rows are met with the code of the nominal rule 32 + lmis/0.25 nH, which the trim bench takes until the
model and the trim search exist (it says so in its output); the search has to meet them again with the code that
it picks, and stands in `signoff/pending` with that rule.

Other figures of the same runs: the noise bench's clocked low-frequency noise gain g_lf is 12.0 (tt), 13.7
(slow_cold) and 10.2 (fast_hot); the OTA's low-frequency gain a0_db is 76.8 to 85.9 dB over the corners and both
temperatures (stability bench); the virtual-ground ripple at +10 nH is 8.1 mV pp differential at tt (dout bench),
against the plan's 3 mV, mostly the mixer's charge injection at the clock edges; f_exc is 49.9 to 52.5 MHz and the
tank amplitude 0.56 to 0.61 V differential peak over dL at tt. D_out's slope is about 1.2% high at tt: the tank
nodes' capacitance C to ground raises V_LSEN / V_LREF - 1 by a factor 1 + w^2 L C / (1 - w^2 L C) (see the
design failures, section "Transfer slope at typical").

Run cost: one 10 us whole-circuit run at slow_cold took 635 CPU seconds on one thread (`signoff sim
signoff/rovant.toml dout --corner slow_cold --at dl=5n`, timed with /usr/bin/time), against an aim of 3
CPU-minutes; the whole `.ci/run` in a fresh clone took about 44 minutes of wall time on 8 cores (2607 s of it in
the spec check), against an aim of 30. Both are measurements, not tests.

Block budgets of the plan that the first cut misses, from the block decks in `benches/blocks/` (schematic):
the OTA's GBW is about 195 MHz against 300 MHz (ota_gain.sp), kept lower for phase margin; the oscillator, now an
NMOS pair on a current tail, needs V_SGp + V_GSn + V_dsat,tail = 1.16 V at slow_cold against 1.0 V, so its tail is
in triode while EN is low, and its small-signal negative conductance g_m/2 is 0.71 to 0.87 of 3/R_p against 1
(osc_enoff.sp); the comparator lags the quadrature of V_LREF by 0.9 ns at slow_cold and draws 0.92 mA at fast_hot
against 0.6 mA (comp_clk.sp); the virtual-ground ripple is 6 to 11 mV pp against 3 mV (channels.sp).

## Use

The sign-off command `signoff` is a tool that the project needs; it is installed on the machine and is not part of
this repository. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

Netlist and simulate D_out over dL at typical, printing the table:

    make sim

Run the tests (measurement code):

    python3 -m pytest -q tests

`make netlist` writes the xschem netlists into `build/xschem`, and `make check` runs `signoff run` whole, as CI
does (`.ci/run`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a block: bias, osc_lc, comp_clk, mixer, ota, trim_array (leaves); tia, sens_channel, ref_channel, rovant_fe (levels) |
| `benches/` | signoff benches (dout, startup, stability decks; trim and noise commands) and block decks in `benches/blocks/` |
| `rovant/` | Python measurement code: D_out, start-up, noise folding, reading ngspice output |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | `rovant.toml`, the locked `rovant.limits.toml`, and `pending` |
| `doc/` | design review, design failures |
