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
             C_in 0.976 pF (1.00 with S's wiring)           R_f 60k || C_f 2.4 pF
   LSEN ---+-------||-------+ S_sen                        +---/\/\---||---+
           |                +--[mixer, crossed]--[ OTA ]---+--------------- VOSP / VOSN
  osc_lc   | C_drr 0.894 pF + trim_array (TRIM[5:0])
  (EN, IB) +-- LREF ---||---+
           |
   LREF ---+--||-- C_ref 0.30 pF --- S_ref --[mixer]--[ OTA ]-------------- VORP / VORN
           |      (C_dummy 1.78 pF to VSS)      R_f / 3 = 20k || C_f 2.4 pF
           +--||-- C_comp 0.2 pF -- comp_clk --> PH1, PH2 (both mixers)
   IBIAS (10 uA) -- bias --> tail, comparator and OTA currents; V_CM = 0.37 VDD
```

## Results

All figures are from one fresh-clone run of `.ci/run` (commit 5243de7, `signoff run` whole on both
configurations, an empty HOME), bench and corner as named, unless a row names another run. In every whole-circuit
run of `signoff/rovant.toml` the sensor channel is its layout's capacitance-only extraction with the parallel
fingers merged (extracted); the oscillator, comparator, bias and reference channel are schematics with estimated
wire loads (schematic). Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res/cap wcs) and fast_hot
(ff, 1.32 V, 85 C, res/cap bcs). The rows that are not met stand in `signoff/pending` with their reasons.

| row (limit) | figure | run | view | status |
|---|---|---|---|---|
| transfer_tt (within 3 %FS) | -0.45, +0.03, +0.54, +1.11, +1.49 %FS at -10, -5, 0, +5, +10 nH | dout, tt | extracted | met |
| dout_p5_tt (0.45 to 0.55) | 0.5111 | dout, tt | extracted | met |
| dout_p5_high, dout_p5_low (0.45 to 0.55) | 0.5111 (tt), 0.5108 (slow_cold), 0.5093 (fast_hot) | dout, every corner | extracted | met |
| ratiometric stability (0.98 to 1.02 of tt) | 0.999 (slow_cold), 0.997 (fast_hot) | dout, every corner | extracted | met |
| offset after trim (within 2 %FS) | +0.58 / +0.91 (tt), +0.52 / +0.99 (slow_cold), +0.49 / +0.65 (fast_hot) %FS at -6 / +6 nH | trim, every corner, the search's code | extracted | met |
| offset over mismatch (within 2 %FS) | -0.85 to +1.51 %FS at -6 nH, -1.19 to +1.27 %FS at +6 nH | trim, tt, six fixed-seed samples, the search's code | extracted | met |
| offset before trim (printed) | -60.1 / +61.2 (tt), -60.0 / +61.2 (slow_cold), -60.3 / +61.1 (fast_hot) %FS | trim, every corner, code 32 | extracted | printed |
| resolution (at most 2 pH; an estimate) | 1.52 / 1.40 (tt), 1.39 / 1.28 (slow_cold), 1.67 / 1.54 (fast_hot) pH at D_out = 1 / 0 | noise, every corner | schematic channel with its extracted capacitance; tank from the whole circuit | met |
| resolution at ss, wcs, 1.08 V, 85 C (at most 2 pH; an estimate; the project's own row resolution_hot_low_supply) | 1.94 / 1.79 pH at D_out = 1 / 0 (2.05 / 1.91 with the oscillator's pair at 80 um, signoff sim of commit 1b784fc) | noise, slow_cold at 1.08 V and 85 C | as above | met |
| resolution stretch (1 pH; an estimate) | as the resolution row, 1.67 pH worst (fast_hot) | noise | as the resolution row | stretch, not met |
| stability (at least 55 deg) | 61.7 deg least (fast_hot, 85 C, a TIA common-mode loop); 65.2 deg at slow_cold, -40 C; gain margin 8.5 dB least | stability, every corner, -40 and 85 C | extracted sensor channel, schematic reference channel and comparator | met |
| stability of the drawn channel (at least 55 deg) | 59.8 deg least (fast_hot, 85 C), 67.1 deg most | sens_channel.toml, stability, every corner, -40 and 85 C | extracted (Magic, finger by finger) | met |
| start-up t90 (at most 2 us) | 0.44 to 0.82 us (slowest: slow_cold at 85 C); the kick with EN low decays and both TIAs leave their stuck state at every corner and temperature | startup, every corner, -40 and 85 C | extracted | met |
| power (at most 10 mA) | 3.50 mA | dout, tt, dL = 0 | extracted | met |
| clock duty (49.8 to 50.2 %, the project's own row) | 50.05 (tt), 50.07 (slow_cold), 49.98 (fast_hot) % | clock, every corner | schematic | met |
| DRC, LVS of sens_channel | zero errors; match | sens_channel.toml | layout | met |
| linearity (INL at most 0.3 %FS) | 0.071 (tt), 0.246 (slow_cold), 0.121 (fast_hot) %FS | model_inl, every corner | model | met |
| linearity_transistors (INL at most 0.3 %FS, the project's own row) | 0.023 (tt), 0.169 (slow_cold), 0.170 (fast_hot) %FS at -10, 0, +10 nH | model_check's transistor runs, every corner | extracted | met |
| model agreement (within 2 %) | +0.06 (tt), +0.15 (slow_cold), +0.23 (fast_hot) % | model_check, every corner | model against extracted | met |
| logic bench (0 failures) | 0 failures (eleven cases; the reset test 0) | logic (RTL through d_cosim around the model at tt, Icarus reset test) | RTL | met |
| logic route (0 violations) | 0 (detailed routing 0, final DRC 0) | flow | routed layout of the trim search | met |
| logic slack (at least 0 ns) | +0.109 ns least (hold, fast); setup 11.85 (slow) and 14.15 ns (fast), hold 0.345 ns (slow) | flow, slow and fast cell corners, 5% derate | routed layout of the trim search | met |
| planted faults | the Miller capacitors at a quarter of their area fail the drawn channel's stability row (phase margin -7.9 to +3.9 deg); a C_drr unit wired to LSEN fails LVS; the V_CM divider's lower resistor at half its length fails the linearity row through the model (V_lim 0.77, 1.01 and 0.68 V; INL 1.67, 1.38 and 1.38% FS at tt, slow_cold and fast_hot); the search without its final neighbour step fails the logic bench (11 failures) | faults of sens_channel.toml and rovant.toml | extracted; layout; schematic bias with the model; RTL | caught |

The offset rows are judged at the code that the trim search picks. At each corner and sample the trim bench runs
the whole front end at code 32 (the untrimmed value), runs the search (the RTL through d_cosim) on the model
anchored on that run, runs the transistors at its pick, refits the model's offset and slope from the two runs,
searches again, and runs the transistors a third time only where the code moved. The codes picked were 8 and 56 at
every corner, and 7 or 8 and 55 to 57 over the samples. The first pick, on the model with its sensor gain scaled by
the transistors' Vo,ref at code 32 (0.80 to 1.12 over the points), was the final code at 13 of the 18 points;
samples 4 and 6 at -6 nH (9, then 8) and samples 2, 5 and 6 at +6 nH (55 then 56, 56 then 55, 56 then 57) took a
third run. On the drawn
channel the summing node couples 23 fF to each tank node, which made a trim step 0.244 nH; C_in and C_drr are drawn
2.5% smaller in area than the trim units, so that the whole C_in is 1.0 pF again (design failures, "Offset with the
nominal-rule code on the extracted channel").

The locked linearity row is the model's. The project's own row linearity_transistors holds the transistors to the
same 0.3% FS at every corner, from whole-circuit runs at -10, 0 and +10 nH (model_check's transistor runs). The
transistors' transfer in five points at every corner is recorded in `doc/transfer.csv` (`make transfer`, outside
CI, commit 5243de7, extracted): it lies within 0.170% FS (fast_hot), 0.101% (tt) and 0.169% (slow_cold) of its
end-point line. At -10, 0 and +10 nH the model's centre lies 0.07 to 0.12% FS below the transistors' at every
corner in this run (-0.291 against -0.169% FS at slow_cold, +0.098 against +0.170 at fast_hot; model_check). Until
the oscillator's PMOS loads were halved the transistors bowed 0.54% FS at fast_hot while the model read 0.19%; the
cause, the attempts and the model's new parts are in the design failures ("Linearity at fast_hot"). The
oscillator's pair at 160 um, which gives the tank its swing at ss, 1.08 V, 85 C, moved the bow at slow_cold from
-0.045 to -0.169% FS (transistors) and the model's row there from 0.095 to 0.246% (the CIs of commits 86e423f and
5243de7); its cause is not separated (design failures, "Resolution at the hot end of the low supply").

The stability figures come from the real cells. The TIA of each channel is split at the OTA outputs (OAP, OAN)
from its feedback network (OUTP, OUTN), which the CMFB senses, and rovant_fe joins them. The comparator's input
inverter has the pin pair YA, Y. The common-mode loops print their low-frequency gain (54 to 65 dB); under 20 dB a
deck refuses the run.

Other figures of the same runs: the noise bench's clocked low-frequency noise gain G_lf is 12.4 (tt), 14.2
(slow_cold) and 10.7 (fast_hot) in the sensor channel and 4.8, 5.4 and 4.1 in the reference channel, with a channel
gain of 28.1, 31.8 and 23.2 mV/nH at the whole circuit's tank amplitude of 0.565, 0.536 and 0.580 V differential at
dL = 0 (0.479 V and 14.8 at ss, wcs, 1.08 V, 85 C); at D_out = 1 the reference channel adds 0.14 to 0.15 of the
sensor's output noise power. The largest noise sources are the input pair's 1/f, raised by G_lf, then the folding
sinks' 1/f (XM3, XM4) and XM5's thermal noise folded from the odd harmonics, which ranks third at fast_hot (the
bench's source lists). The OTA's low-frequency loop gain a0_db is 76.5 to 85.9 dB over the corners and both
temperatures (stability bench); the virtual-ground ripple at +10 nH is 6.8 mV pp differential at tt (dout bench),
against the plan's 3 mV.

Crossed corners (`make crossings`, outside CI, commit 3e9e9ff, 8 569 CPU-seconds with seven runs at once): every
block's shortest deck and the noise estimate ran once at the ten crossings that the supply, temperature and
process ranges allow. Resolution is 1.20 to 1.94 pH at D_out = 1 (estimates), the most at ss, wcs, 1.08 V, 85 C,
where the tank swings 0.479 V; the four crossings at 85 C and 1.08 V are over the design's 1.6 pH. The OTA's gain
falls to 68 to 76 dB when hot at 1.08 V, and the clock duty reads 50.28% at ss, wcs, 1.08 V, 85 C, where its loop
has not settled when the deck reads it; these and the smaller budget misses stand in `signoff/pending`, and the
table is in the design failures ("Crossed corners").

## The drawn sensor channel

![layout of sens_channel](doc/sens_channel_layout.png)

`layout/sens_channel.tcl` draws the whole sensor channel (C_in, C_drr, the trim array, the mixer and the TIA) in
60 589 um2 with the kit's device generators, and `signoff/sens_channel.toml` signs it off with DRC, LVS and the
stability row on its extracted netlist. The 103 unit capacitors form one common-centroid array with the trim units
at its centre and a ring of dummies; the summing node is on the top plates. The OTA's input pair is two rows of
interdigitated blocks with dummies at the ends, and each R_f is one straight rppd. Magic extracts 425 MOS fingers
against the schematic's 65 devices; whole-circuit runs simulate the same extraction with the parallel fingers
merged into 66 devices (`make extract`).

## The model

`model/rovant_fe.va` (Verilog-A, compiled by OpenVAF with `make model`) gives Vo,sen and Vo,ref from dL, the coil
mismatch and the trim bits, with signed phasors for both coils, each coil's node capacitance and the tank's
common-mode load, C_drr(code)/C_in as a complex sum of bit weights, complex channel transfers g_s(code) and g_r,
demodulation at the clock's angle, the tank's harmonics at each summing node as each mixer demodulates them,
compression V_lim tanh(x/V_lim) with an even-order term k2 x^2, an offset and first-order settling. Its benches
take every parameter from block runs at their own corner:

- short runs of the whole front end at dL = -10, 0 and +10 nH (3.5 us each, side by side): the tank's amplitude
  and frequency; its common-mode load, the oscillator's, from the oscillating tank at the two ends; the clock's lag
  as a quadratic in the sensor coil's displacement; and harmonics 2 to 9 of both coil nodes and of the clock;
- a held-phase AC run of both channels at the nine harmonics of f_exc, for each channel's share at a harmonic;
- an AC run of the drawn channel over the 64 codes for C_drr(code), and the netlist's capacitors on each tank node
  in an AC run;
- one run of the front end on driven coil nodes, with its own comparator switching the mixers, in seven segments
  (codes 8, 32 and 56; half and full scale of both signs; a quadrature step) for g_s, g_r, the clock angle, V_lim
  and k2.

From the harmonics, the shares and the channel transfers rovant/model.py forms each summing node's harmonic
current through C_in, C_drr and C_ref and its mean under the clock's own harmonics, and hands the model each
channel's part as a quadratic in the displacement. `model_inl` sweeps the model over -10..+10 nH in 41 points;
`model_check` takes V_os from a transistor run at dL = 0 and code 32 and compares the model with a second
transistor run at +5 nH. The model took three attempts to agree with the transistors within 2% at every corner
(design failures, "Model against the transistors") and two more to follow the transistors' bow at fast_hot
(design failures, "Linearity at fast_hot").

## The trim search and its flow

`rtl/trim_search.sv` is the successive-approximation search: six steps on the sign of the sample, 512 clocks of
settling each at 50 MHz, then a step that keeps the nearer of the code and its upper neighbour; sat rises at
either end when the sign asks for more, and busy stays high while a sample never arrives. The `logic` bench runs
it through d_cosim with Icarus around the model at its typical parameters, with a quantiser of Vo,sen as the ADC,
over mismatches from -8.5 to +8.25 nH, a reset in the middle of a search and a sample that stops; it also runs
the Icarus reset test (`tb/trim_search_reset_tb.sv`, `make reset-test`), which fails on any unknown output. The
`flow` bench takes the search through the kit's stock OpenROAD flow (`flow/run.sh`, `flow/config.mk`) and times
the routed result at the slow and fast cell corners with OpenSTA and a 5% derate. The block is a 250 um die that
is all core, with decaps before detailed routing, so that the kit's density rules hold (design failures,
"Density rules in the trim search's flow").

## Run cost

The unit of cost is one 10 us whole-circuit run: the dout deck at slow_cold, dL = +5 nH, took 356 CPU-seconds for
the whole `signoff sim` command, the channel's LVS included, timed alone on a quiet machine (`/usr/bin/time`,
commit 133c0ee). The aim of 180 CPU-seconds is missed; the levers tried are in the design failures ("Run cost").
When they came, the benches of the model and the search were timed with `/usr/bin/time signoff sim ... --corner tt`
while four to seven other runs shared the 8 cores: model_inl 830 CPU-seconds at tt (the tank run, the AC run of the
array and the six-segment channel run, 14.5 us); model_check 1279 to 1298 at the three corners (the same and two
transistor runs); a trim point at tt, -6 nH, with three transistor runs, 1253; flow 293 (two threads, 200 s of
wall time); logic 67.

signoff starts the rows' runs in the order of the [[spec]] rows, the locked rows of `signoff/rovant.limits.toml`
first, whatever the order of the [[bench]] entries or their minutes, and keeps as many going as it has cores. The
planted faults start only when every row's run has ended, and each gets a fixed share of the cores, the cores
divided by the number of faults (seen in a scratch configuration of cheap command benches that logged their start
times, signoff 1.6c). So the Miller fault is signed off with the drawn channel, whose stability row catches it,
and `signoff/rovant.toml` keeps two faults, which lets the V_CM fault's three model_inl runs go out together.
model_inl's channel run holds only its segments at code 32, now five of model_check's seven (when they were four
of six, 10.5 us instead of 14.5 us: 717 CPU-seconds at tt against 870 in the same session, and 673 against 819 at
slow_cold). The noise bench now takes 680 to 820 CPU-seconds a corner (181 before), for its whole-circuit tank runs
at both cases and its clocked runs of both channels.

The fresh-clone `.ci/run` of commit 5243de7 (empty HOME, 8 cores, no other simulation beside it) took 4556 s (76
minutes) of wall time and 31 679 CPU-seconds of user time, both sign-offs SIGNOFF PASS, within the project's 95
minutes. Its run cost, bench by bench, as CI printed it (each run's wall time from its folder's files, one thread
a run, up to eight runs at once; the drawn channel's sign-off runs beside the front end's):

| configuration | bench | runs | thread-seconds |
|---|---|---|---|
| sens_channel | stability | 6 | 383 |
| sens_channel | fault miller_quarter | 6 | 267 |
| sens_channel | total | 12 | 650 |
| rovant | clock | 3 | 405 |
| rovant | dout | 7 | 3156 |
| rovant | flow | 1 | 363 |
| rovant | logic | 1 | 44 |
| rovant | model_check | 3 | 3623 |
| rovant | model_inl | 3 | 3466 |
| rovant | noise | 4 | 1838 |
| rovant | stability | 6 | 83 |
| rovant | startup | 6 | 771 |
| rovant | trim | 18 | 16175 |
| rovant | fault no_neighbour_step | 1 | 23 |
| rovant | fault vcm_divider_half | 3 | 1518 |
| rovant | total | 56 | 31466 |

The rows took 3998 s and the faults 536 s. The trim points are the largest part: with the first search's sensor
gain scaled by the transistors' Vo,ref, 13 of the 18 points took two whole-circuit runs and five took three (15 and
three in the CI of commit 86e423f, 4123 s with the oscillator's pair at 80 um). The row resolution_hot_low_supply
added a fourth noise run (1838 thread-seconds for four against 1394 for three); the startup deck, cut from 5 to 4
us for it, took 771 thread-seconds for its six runs against 1122. The thread-seconds of a deck are not stable from
one CI to the next under a different mix of runs at once: the unchanged clock deck took 405 against 832. The dout
deck at slow_cold and +5 nH took 303 CPU-seconds with the oscillator's pair at 160 um against 292 at 80 um, two
copies of the CI's run side by side (4% more), so most of the dout runs' 451 thread-seconds a run against 369 in
the CI of commit 86e423f is the mix of runs, not the circuit. The fresh-clone CI of commit c8b9dff took 112 minutes
(the trim bench 23 921 thread-seconds, 14 points at three runs), and that of commit edf2cb6 did not finish within
CI's 120. The trapezoidal rule, tried as a further cut (on one trim deck at fast_hot, side by side in one session,
279 CPU-seconds damped by xmu 0.49 against gear's 341), stopped a run at a clock edge in each of two CIs, undamped
and at xmu 0.499, and was taken back (design failures, "CI time over its budget"). The fresh-clone CI of commit
679bb22, which changed only documents and plots after 5243de7, took 5096 s (85 minutes, 35 352 CPU-seconds), both
sign-offs SIGNOFF PASS with every figure of the front end's table the same; with the same decks model_check and
model_inl took 5041 and 4925 thread-seconds against 3623 and 3466, so on this machine the CI time of one commit
moved by 9 minutes between two runs, inside the project's 95.

Block budgets of the plan that the circuit misses, from the block decks in `benches/blocks/` (schematic): the OTA's
GBW is about 195 MHz against 300 MHz (ota_gain.sp), kept lower for phase margin; the oscillator needs V_SGp + V_GSn
+ V_dsat,tail = 1.16 V at slow_cold against 1.0 V, so its tail is in triode while EN is low, its small-signal
negative conductance g_m/2 is 0.90 of 3/R_p at fast_hot against 1 (1.03 at tt, 1.08 at slow_cold; osc_enoff.sp),
and its 4 f_exc common mode is 7.7 mV per node at slow_cold against 4 mV (osc_cm.sp); the comparator lags the
quadrature of V_LREF by 0.9 ns at slow_cold and draws 0.92 mA at fast_hot against 0.6 mA (comp_clk.sp); the
virtual-ground ripple is 6 to 11 mV pp against 3 mV (channels.sp).

## Use

The sign-off command `signoff` is a tool that the project needs; it is installed on the machine and is not part of
this repository. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

Netlist and simulate D_out over dL at typical, printing the table:

    make sim

Run the tests (measurement code):

    python3 -m pytest -q tests

`make netlist` writes the xschem netlists into `build/xschem`; `make layout` draws the sensor channel with Magic
into `build/layout/sens_channel.gds`, `make extract` writes its extraction with parallel fingers merged, and
`make render` the layout picture. `make model` compiles the model into `build/model`, `make rtl` the trim search
for d_cosim, `make reset-test` runs its Icarus reset test, and `make flow` takes it through the OpenROAD flow into
`build/flow`. `make check` runs `signoff run` whole on both configurations, as CI does (`.ci/run`). Outside CI,
`make crossings` runs the block decks and the noise estimate at the crossed corners and writes the rows of the
design failures' table, and `make transfer` records the transistor transfer at every corner into
`doc/transfer.csv`. `doc/plots.py` draws the datasheet's plots from signoff's run folders, and `python3 -m
rovant.runcost build/signoff/NAME` gives a sign-off's run cost bench by bench, as CI prints it.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a block: bias, osc_lc, comp_clk, mixer, ota_core, ota_cmfb, trim_array (leaves); tia, sens_channel, ref_channel, rovant_fe (levels); ota joins the two OTA cells for the block decks |
| `layout/` | `sens_channel.tcl` (Magic, the kit's device generators), the EXTBlock step, the finger merge and the picture |
| `benches/` | signoff benches (dout and startup decks; trim, noise, stability, model, logic and flow commands with their decks) and block decks in `benches/blocks/` |
| `model/` | `rovant_fe.va`, the behavioural model |
| `rtl/`, `tb/` | the trim search; its Icarus reset test and its d_cosim wrapper |
| `flow/` | the OpenROAD flow's configuration, constraints, grid, tracks and decap step, and its run script |
| `rovant/` | Python measurement code: D_out, start-up, noise folding, stability figures, model parameters and INL, the search's deck and codes, the flow's reports, the transfer table, run cost from signoff's run folders, reading ngspice output |
| `tests/` | pytest tests of the measurement code; `cases/` own inputs, `faults/` the planted faults |
| `signoff/` | `rovant.toml` and `sens_channel.toml`, their locked limits files, and `pending` |
| `doc/` | datasheet and its plots, design review, design failures, the recorded transfer, the layout picture |
