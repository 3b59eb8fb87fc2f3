Design failures
===============

Each failure met while designing, with its cause and the fix. Runs are named by bench and corner.

Netlists without children
-------------------------

The first netlists of the levels held "IS MISSING" in place of every child block. The environment sets PDK to
another kit, and the kit's xschemrc builds its symbol paths from it, so the project's own symbols were looked up in
the wrong places. The Makefile now sets PDK to ihp-sg13g2 whatever the environment says, and a netlist that xschem
writes with a non-zero exit fails the build.

OTA gain with plain NMOS loads
------------------------------

The first OTA had simple NMOS loads and reached only 61 dB of open-loop gain (ota_gain.sp, tt), because the
intrinsic gain of an NMOS in this kit at low drain voltage is only 20 to 35. The first stage is now cascoded on
both sides, which gives 77 to 85 dB over the corners.

OTA output common mode
----------------------

With the CMFB acting on a share of the first-stage loads, the output common mode missed V_CM by 20 to 50 mV:
the current mismatch was divided by a small CMFB transconductance, and the large load gates made the loop slow.
The CMFB now acts on a small share of the PMOS tail, and replica cascodes give each mirror the drain voltage of the
device it copies, so the bias mismatch fell from 4% to 0.5% and the common-mode error to within 15 mV.

OTA common-mode positive feedback
---------------------------------

The tail and the second-stage PMOS loads first shared one bias gate. The output common mode coupled through the
loads' gate-drain capacitance into the tail current and closed a local positive common-mode loop with a gain near
2. The second-stage loads now have their own diode.

TIA stuck at VDD
----------------

Started with its inputs and outputs at VDD and IBIAS ramped in late (tia_startup.sp), the TIA stayed there at
every corner: the PMOS input pair was cut off, nothing raised the gates of the NMOS second stage, and its PMOS
loads held the outputs high. A pull-up driven from the inputs could not clear a partial stuck state with the inputs
near 0.85 V. A detector in the CMFB now turns on two small PMOS pull-ups on the second-stage gates when the
outputs stick high; in normal operation their gates sit within about 80 mV of VDD. The TIA then settles at V_CM at
every corner, and the startup bench starts both TIAs from this state.

OTA operating point
-------------------

With the cascode bias taken from the tail node through an rppd resistor the operating point did not converge
(gmin and source stepping failed, once ending in NaN). The cascode bias now comes from a replica of the input pair
through a narrow diode.

OTA nulling resistor
--------------------

A nulling resistor of 2.2 kohm or more pushed the loop's unity-gain frequency to 150 to 220 MHz and the phase
margin collapsed. The Miller network is now 1.64 pF with 920 ohm.

OTA tail at slow_cold
---------------------

A common-mode error of +50 mV at slow_cold pushed the tail device into triode, which raised the error further
through the input common mode. The CMFB currents were re-centred.

Trim switches
-------------

The first trim switches (8 um down to 0.3 um) gave R_on C_bit w of 0.013 to 0.021 at slow_cold (trim_array.sp),
against 0.01, because V_GS is only 0.68 V there with body effect. The switches to S are now 15, 8, 4.6, 2.6, 1.5
and 0.9 um and those to VSS half as wide.

Short switches at the cold corner
---------------------------------

Switches of L = 0.13 um were slower than L = 0.25 um at slow_cold (355 against 229 ohm at W = 12 um), because
the threshold is higher at short length and low temperature. Every mixer and trim switch has L = 0.25 um, and the
mixer switch is one finger (two fingers gave 262 ohm).

Noise output parsing
--------------------

The first reading of ngspice's noise output split its header on spaces, but the poly resistor names its noise
sources with spaces and the MOS model repeats "flicker". The header is now split on the scale name, repeats are
numbered, and the plot of the spectrum is selected explicitly, since .noise leaves the integrated totals current.

Oscillator tail capacitor
-------------------------

A capacitor of 2 to 30 pF from the oscillator's tail node to VDD raised the common-mode voltage at 2 f_exc on the
tank nodes from 2.8 to about 6 mV at tt (osc_cm.sp): with the tail node held, the PMOS pair's summed current gains
a 2 f_exc part that adds to the NMOS pair's. The tail has no capacitor, and the NMOS pair's width (28 um) was
chosen for the lowest 2 f_exc common mode at the worst corner; the null moves with the corner.

Comparator chain at slow_cold
-----------------------------

The class-A inverter chain of the comparator took 1.2 to 1.5 ns at slow_cold (comp_clk.sp), because its devices
run subthreshold at 1.08 V and -40 C and each stage must slew back from its rail. An RC lead into the first gain
stage, biased from the duty loop, brings the delay from the C_comp current's zero crossing to 0.41 ns there, but
over-compensates at fast_hot (-0.36 ns), and the lag behind the quadrature of V_LREF is still 0.9 ns at slow_cold.
A current-steering chain was tried and dropped: its converters took 0.5 to 0.7 ns and it drew more than 0.6 mA at
tt.

Duty loop as a relaxation oscillator
------------------------------------

The first duty loop, a 10 uA amplifier integrating on 0.6 pF, crossed over far above the 3 MHz pole of the PH1
and PH2 averaging filters and oscillated. It is now a 1.2 uA amplifier with L = 10 um on 2 pF, and settles in
about 1 us (comp_osc.sp).

Transfer slope at typical
-------------------------

The first whole-circuit runs (dout at tt) gave D_out = 0.959 at dL = +10 nH and -0.980 at -10 nH: a slope about
3% low with an even-order part of about 1% FS, against the transfer limit of 3% FS, while the channels alone,
driven from ideal sinusoids and clocks (channels.sp), followed dL/(beta Lref) within 0.3% FS. The dout deck was
re-run at tt with the tank nodes, the clocks and both summing nodes saved, and analysed over whole periods:

- an ideal demodulation of the simulated coil voltages with the simulated PH1/PH2 gave D_out within 1.1% FS of
  dL/(beta Lref), so the coil-voltage ratio and the clock phase were not the main cause;
- the oscillator, then a cross-coupled NMOS pair with grounded sources under a PMOS pair with a tail, put 15 mV of
  4 f_exc common mode on both tank nodes (14 mV in an oscillator-only run). C_in and C_drr, 2 pF together, turn
  that into about 38 uA peak into the sensor summing node, four times the full-scale signal current, while the
  reference channel's 0.1 pF sees a twentieth of it;
- the same pair's diode-like common-mode load turned the sensor coil voltage by -4.3 degrees against the
  reference coil, where the coils' own resistance gives +2.9 degrees.

The channels were not driven with the 4 f_exc part alone, so which of the two moved the slope by how much is not
separated. The oscillator is now an NMOS pair on a current tail, with PMOS loads whose gates follow the tank
common mode through 2 x 52 kohm and hold it with 1.35 pF (osc_lc): the 4 f_exc part is 2.6 mV at tt
(osc_cm.sp), the sensor coil's quadrature is +2.1 degrees at +10 nH, and the dout deck at tt (`signoff sim
signoff/rovant.toml dout --corner tt`) reads -1.26, -0.64, +0.02, +0.65 and +1.17 %FS at -10, -5, 0, +5 and
+10 nH, with no even-order part left.

What remains is a gain error of about +1.2%: with a capacitance C from each tank node to ground, V_LSEN / V_LREF =
(L_sen / L_ref) (1 - w^2 L_ref C) / (1 - w^2 L_sen C), which is (1 + x)(1 + e x) to first order in x = dL / L_ref,
with e = w^2 L C / (1 - w^2 L C), about 0.016 for 1.6 pF per node. The plan counts only the quadratic part of this
term (0.12% FS); its linear part e is a gain error of D_out, and the model's phasor equations carry it. It is
inside the limit and is not trimmed out.

Oscillator with a tail in triode
--------------------------------

With EN low and the tank shorted, the NMOS tail of the new oscillator has only 0.09 V of V_DS at slow_cold
(osc_enoff.sp), below its V_dsat of 0.17 V: the tank sits at VDD - V_SG of the PMOS loads, 0.53 V, and the pair's
V_GS takes 0.43 V of it. Oscillating, the tail's drain follows the higher tank node less one V_GS, which leaves
it more room (reasoned from the node voltages; the tail current was not measured while oscillating); the start-up
bench shows the start at every corner and temperature (t90 0.52 to 1.17 us). The plan's budget of 1.0 V
for V_GSn + V_SGp + V_dsat,tail at slow_cold is missed (1.16 V); the PMOS loads were widened to 200 um to lower
V_SG, which raised the tank common mode at slow_cold from 0.46 to 0.52 V and lowered the 2 f_exc part there from
4.8 to 3.4 mV (oscillator-only runs at +10 nH).

Operating point of the whole front end
--------------------------------------

In the first whole sign-off run the operating point of the whole front end failed at tt and slow_cold with
dL = +5 nH and in three trim runs: gmin and source stepping failed, and ngspice's transient fallback stopped with
"timestep too small", so those rows gave no value, while the same deck converged at other displacements. The dout
deck, which the trim bench also runs, now powers the circuit up from zero (VDD ramped over 100 ns, uic) and
enables the oscillator at 300 ns, which is also the order in which the part starts in use. The startup bench's
operating point with EN low failed the same way at slow_cold and -40 C; that bench now starts from zero with VDD on
and the TIA nodes at VDD (uic), and lets the disabled state settle for 0.3 us before the kick.

Start-up kick measured through the envelope
-------------------------------------------

The startup bench first read the 10 mV kick with EN low from the tank's envelope, over a window of two periods.
The EN switch discharges C_T in a few nanoseconds, so at -40 C the window saw only 3.7 mV and the run was
refused as if the kick had not reached the tank. The kick's peak and its residue 0.5 us later are now read from
the tank voltage against its settled value before the kick.

Stability operating point at -40 C
----------------------------------

The first stability deck reached its operating point at -40 C (tt and slow_cold) only through ngspice's
transient fallback, after gmin and source stepping failed. With the real channels and the real comparator in one
deck the fallback failed as well ("timestep too small"). Each part alone converges: the eight channel copies by
dynamic gmin stepping, the comparator by source stepping. The comparator's operating point is hard because its
duty loop is a negative feedback at DC through the gain stage, the non-overlap latch and the phase filters, so
without a clock it holds the gain stage exactly at its threshold with a loop gain far over 10^5. With the
mixer gates on PH1 and PH2 even source stepping failed at tt and -40 C, and without them it still failed at
slow_cold and -40 C.

The stability bench now runs the channels and the comparator as two decks (benches/stability.py) and takes the
least phase margin of both. The comparator deck carries 10 kohm across PH1 and PH2, four stages behind the input
stage, which lowers the duty loop's DC gain so that source stepping finds the point at every corner and
temperature, and leaves out the mixer gates. The bench refuses a run whose log shows the transient fallback,
and the decks refuse a pair whose output common mode is more than 30 mV from V_CM or whose outputs differ by more
than 30 mV, and an input inverter outside a quarter to three quarters of VDD.

Capacitor plate order
---------------------

The first LVS of the drawn channel failed on every unit capacitor: the layout puts the summing node and the trim
bit nodes on the top plates, which see far less substrate than the metal5 bottom plates, while the schematic
listed LSEN and LREF first, and LVS takes the top plate first. The schematic now lists S (and B5 to B0 in the trim
array) first. The kit's MIM model is symmetric, so no schematic figure moved.

The kit's generators in the layout
----------------------------------

The layout script met these while the kit's device generators drew the channel, and works round each:
multi-finger transistors with their gates joined put the metal2 gate bar 0.105 um from the strip vias (M2.b), so
the strip vias are drawn at 80% of their length; the 0.3/0.13, 0.45/0.25 and 0.9/0.25 um devices come with via and
metal spacing errors, so the small trim devices are drawn without the generator's vias and rings, with their own
taps; the generator's port labels short every net in a flattened extraction, so they are turned off; the
capacitor generator clamps sizes to 2 to 30 um, so the limit is lifted for C_f (39.95 um) and the Miller
capacitors (33 um); the 1.24 um capacitor gets no contact cut by default (MIM.h), so its contact is brought closer
to the edge. The 1.775 um capacitor is drawn 1.78 um on Magic's 5 nm grid, 0.56% more area, inside LVS's 1%.

Resolution at fast_hot
----------------------

The resolution row (2 pH) was missed at fast_hot: 2.30 pH in the whole run, with the channel gain taken at an
assumed 0.30 V per coil node. The noise bench now takes the signal at the tank's own fundamental, from a run of
osc_lc at the corner, and the oscillator gave less there: 0.277 V per node at fast_hot, 0.286 at tt and 0.288 at
slow_cold. With that amplitude, and the sensor channel's old wire estimates added while its layout was not yet
extracted (S 30 fF, INP and INN 20 fF, each output 30 fF), the bench read 2.46 pH at fast_hot, 1.98 at tt and
1.72 at slow_cold (the bench's decks, run by hand on a copy that adds the estimates; schematic). The attempts
below were measured the same way.

Where the signal goes. A held-phase AC run at f_exc (sensor channel, 1 V on LSEN) passes 86.5% of the current
through C_in into the switch, 6.5 degrees late, at fast_hot and at tt: the summing node S is no virtual ground
at f_exc (it swings 0.135 V for each volt on LSEN), so a share returns through C_drr and the trim array to LREF.
At fast_hot C_in is 0.904 pF and R_f 53.7 kohm (1.001 pF and 59.0 kohm at tt). The ideal gain
(2/pi) w C_in A R_f dL/L at the corner's own A and f_exc is 37.0 mV/nH at fast_hot against 29.9 in the clocked
run (81%; 40.6 against 33.0 at tt): about 14 points go to the share at S and 5 to the clocked node. The OTA's
noise referred to the coil depends on A alone (dL = L v_n / A), so the amplitude was the lever taken. The
share at S would need a lower mixer R_on, more C_s or a faster OTA, all inside the sensor channel, whose layout
is drawn from today's sizes; none was changed.

Attempt 1, a larger tail mirror (MT 110 to 160 um, 80:1). The tank amplitude rose to 0.75 V differential at
fast_hot, 0.78 at tt and 0.73 at slow_cold, and the resolution to 1.82, 1.45 and 1.37 pH. But at slow_cold the
tail is already in triode at the troughs, and the common mode at 4 f_exc there rose from 6.2 to 15.8 mV
(osc_cm.sp; budget 4 mV per node), at tt to 4.0 mV. The first oscillator's 14 mV of it came with a transfer
slope 3% low (see "Transfer slope at typical"), so the change was dropped.

Attempt 2, a tail current that follows the headroom: 104 kohm from CMS (the PMOS loads' gates, which follow the
tank's common mode through R1 || R2 = 26 kohm) to NB. The current drawn through R1 || R2 lifted the tank's
common mode 0.1 V above CMS at fast_hot (0.95 V at VDD = 1.32 V), so the PMOS loads left saturation at the
peaks: the amplitude rose only to 0.65 V at fast_hot, and its 2 f_exc common mode to 6.7 mV. Resolution 2.09
(fast_hot), 1.69 (tt) and 1.68 (slow_cold) pH: missed at fast_hot.

Attempt 3: the headroom current is taken from the tank nodes themselves, through two rppd of 156 kohm
from LSEN and LREF to NB, whose f_exc parts cancel there; the tail mirror is 52.5:1 (MT 105 um). The current
follows the tank's common mode less the V_GS of NB: 0.43 V at fast_hot, 0.23 V at tt and 0.03 V at slow_cold.
The tank amplitude is 0.75 V differential at fast_hot (+35%), 0.67 at tt (+18%) and 0.57 at slow_cold
(unchanged); resolution 1.82 pH at fast_hot, 1.68 at tt and 1.73 at slow_cold on the copy with the estimates.
Its side effects, each from the run named:

- common mode at 2 and 4 f_exc (osc_cm.sp): 2.4 and 2.1 mV at fast_hot, 0.7 and 3.3 mV at tt (4 f_exc from
  2.6), 3.6 and 6.1 mV at slow_cold; the 4 f_exc part at slow_cold stood over its 4 mV budget before
  (6.2 mV at dL = 0) and is not made worse;
- oscillator current +0.32 mA at fast_hot and +0.15 mA at tt (osc_cm.sp); tail with EN low 1.06, 0.86 and
  0.59 mA (from 0.74, 0.72 and 0.59), g_m/2 against 3/R_p 0.88, 0.91 and 0.87 (from 0.71, 0.81 and 0.87), the
  EN switch 150, 119 and 103 ohm (from 189, 133 and 103), and the kick decays at every corner (osc_enoff.sp);
- start-up t90 (startup bench, extracted sensor channel): 0.43 and 0.64 us at fast_hot, 0.52 and 0.81 us at
  tt, 0.69 and 1.14 us at slow_cold, at -40 and 85 C; the kick with EN low decays and both TIAs settle in every
  run;
- D_out at tt, dL = +5 nH (dout bench, extracted sensor channel): 0.4966 (-0.34 %FS), supply 3.66 mA, tank
  0.695 V differential, f_exc 50.37 MHz, ripple 6.2 mV pp; against 0.507 before, on the schematic channel with
  its estimates, so the oscillator's share of that shift is not separated from the extraction's.

With the sensor channel's extraction in place of the estimates (the noise bench itself: S 115.7 fF, INP 286.2 fF,
INN 298.3 fF, OAP 109.3 fF, OAN 106.1 fF, VOSP 38.8 fF, VOSN 42.6 fF, that to nets inside the channel's cells
taken to VSS), the noise bench reads 1.83 pH at fast_hot, 1.69 at tt and 1.74 at slow_cold (g_lf 10.9, 12.8
and 14.6; 30.8, 33.8 and 33.8 mV/nH). The 1 pH stretch is missed at every corner; the OTA's baseband noise
times G_lf is still the largest part (39.6 uV of the sensor channel's output at fast_hot, against 16.1 folded).

Attempt 3 was then taken back, because it broke the ratiometric goal at fast_hot. With the sensor channel
extracted, D_out at dL = +5 nH read 0.4745 at fast_hot against 0.4973 at tt (dout bench), a ratio of 0.955
against the goal's 0.98. The same deck on the schematic channel gave 0.4805 at fast_hot, so the larger amplitude,
not the extraction, took the sensor channel's gain down by about 4% there; a 3.75 pF capacitor on NB, to hold the
tail bias against the f_exc left by unequal coil amplitudes at dL = +5 nH, gave 0.4749 and did not help. With the
oscillator as it was before the attempts, the extracted channel reads 0.4952 at fast_hot and 0.5017 at tt (ratio
0.987). Which part of the channel loses gain at the larger amplitude was not found. The resolution row stands
unmet at fast_hot with 2.47 pH (noise bench, old oscillator, extracted capacitance added; 1.99 pH at tt and
1.73 at slow_cold), and attempt 3's 1.83 pH is the best figure reached by a change that
was later taken back.

Run cost
--------

One 10 us whole-circuit transient (the dout deck) is the unit of cost; the aim is at most 180 CPU-seconds at
slow_cold on one thread. Every figure below is from a copy of the deck that signoff writes (`signoff sim
signoff/rovant.toml dout --corner C --at dl=5n`), rerun by hand with one thread and timed with /usr/bin/time
(user CPU seconds), D_out at dL = +5 nH from the dout bench's own measurement. The machine has 8 cores; three
of these runs went side by side, and other work kept the load at 4 to 7 in the first study and at 10 to 13 in
the second, so CPU seconds of one setting vary by about 15% between runs. The Newton iteration count does not,
so it stands beside each time.

Where the time goes. The baseline (gear, reltol 1e-4, `tran 0.1n 10u 5.9u uic`) takes 568 000 Newton
iterations over 175 000 time points (147 000 accepted, 28 000 rejected), 3.9 a point. Device evaluation is 89%
of the run (604 of 680 s, extracted sensor channel, slow_cold), factor and solve 7%, truncation error 2%. In the
measurement window a 20 ns period holds 299 points: 178 at the maximum step, which the tstep of 0.1 ns sets,
and 112 in four bursts of about 25 around the clock edges (PH1 and PH2 change state twice a period), the
smallest step 4 ps. The start-up holds no more points per microsecond than the window. Setting itl4 to 5 or
30 changed no count in a 3 us run, so steps are rejected by truncation error, not by Newton failures. The two levers are
therefore the maximum step and the truncation tolerance at the clock edges.

First study, schematic channel with its wire estimates (decks of the first cut; baseline D_out 0.508019 at
slow_cold, 0.507458 at tt, 0.501336 at fast_hot; 633, 637 and 593 CPU-s):

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 10 30

   * - lever (others as the baseline)
     - CPU-s (iterations)
     - D_out
     - shift %FS
     - note
   * - reltol 1e-3
     - 375 (392 k)
     - 0.508486
     - +0.047
     - slow_cold
   * - reltol 1e-3, maximum step 0.2 ns
     - 271 (278 k)
     - 0.508515
     - +0.050
     - slow_cold; tt 315 s, +0.074; fast_hot 312 s, **+0.303**: missed
   * - reltol 1e-3, maximum step 0.5 ns
     - 237 (240 k)
     - 0.506224
     - **-0.179**
     - the tank's numerical damping: amplitude -2.5%, f_exc -0.58%
   * - reltol 1e-3, KLU, abstol 1e-10, vntol 1e-5, 0.2 ns
     - 319 (271 k)
     - 0.508530
     - +0.051
     - tt: timestep too small at 9.71 us
   * - trap
     - 465 (483 k)
     - 0.507908
     - -0.011
     - slow_cold
   * - trap, 0.2 ns
     - 377 (371 k)
     - 0.508038
     - +0.002
     - slow_cold
   * - trap, trtol 20, 0.2 ns
     - 281 (294 k)
     - 0.508038
     - +0.002
     - slow_cold; cheapest within the limit, not taken (below)
   * - trap, trtol 20, 0.3 ns
     - 279 (261 k)
     - 0.508437
     - +0.042
     - slow_cold
   * - trap, trtol 20, 0.4 ns; trap 0.5 ns
     - failed
     -
     -
     - timestep too small at node lsen_l, 2.86 and 1.56 us
   * - trap, trtol 50, 0.2 ns
     - 269 (231 k)
     - 0.507004
     - **-0.101**
     - missed
   * - trap, reltol 1e-3, 0.2 ns
     - 186 (205 k)
     - 0.505074
     - **-0.294**
     - D_out of 0.5 us pieces of the window scatter from 0.4986 to 0.5077
   * - trap, xmu 0.4 or 0.45, reltol 1e-3, 0.2 ns
     - 235, 237
     - 0.507053, 0.499563
     - **-0.097, -0.846**
     - damping the trapezoidal rule does not remove the scatter
   * - trap, abstol 1e-10, vntol 1e-5, trtol 20, 0.2 ns
     - 319 (279 k)
     - 0.508047
     - +0.003
     - 5% fewer iterations
   * - gear order 3, reltol 1e-3, 0.5 ns
     - failed
     -
     -
     - timestep too small at lsen_l, 1.41 us
   * - trtol 20, 0.2 ns
     - 387 (370 k)
     - 0.508214
     - +0.020
     - slow_cold
   * - reltol 1e-3, trtol 20, 0.2 ns
     - 215 (207 k)
     - 0.505009
     - **-0.301**
     - missed
   * - chgtol 1e-13, 0.2 ns
     - 322 (319 k)
     - 0.508996
     - +0.098
     - at the limit
   * - reltol 1e-3, chgtol 1e-13, 0.2 ns
     - 213 (199 k)
     - 0.507791
     - -0.023
     - clock edges take 4 points instead of 40; tt: timestep too small at 3.39 us (with KLU at 3.37 us)
   * - reltol 1e-3, chgtol 1e-13, 0.3 ns
     - 173 (173 k)
     - 0.510672
     - **+0.265**
     - missed
   * - two phases: reltol 1e-2, chgtol 1e-12 to 5.4 us, then reltol 1e-3, chgtol 1e-13; 0.2 ns
     - 236 (181 k)
     - 0.507992
     - -0.003
     - tt: timestep too small at 8.78 us

The failures share one cause. A step that the looser tolerance lets run into the comparator's switching edge
(at 3.391 us at tt the comparator's inverter chain, node Z3, fell from 1.20 to 0.86 V within one 0.2 ns step,
with the latch Q1, Q2 still to flip) is rejected, and every smaller step is rejected again until the step is under 1e-21 s; the
node named, lsen_l between the coil's inductance and resistance, is only the last to fail. Raising itl4 to 40 or
100 gave the same failure at the same time. ngspice's truncation tolerance for a charge q is
reltol x max(abs(q), chgtol) / step, and the gate charges of the comparator and clock drivers (tens of fC) sit
near the floor, so a larger chgtol or reltol widens exactly the steps at these edges. The trapezoidal rule does
not damp stiff modes such as the kit's MIM capacitors with 55 mohm in series, so an error that a loose Newton
tolerance leaves is not forgotten, the likely cause of its scatter; it was kept out for that and for its
failures at 0.4 and 0.5 ns, although it needs 22% fewer iterations than gear at trtol 20.

Second study, the drawn sensor channel's extraction (today's deck; baseline D_out 0.499716 at slow_cold,
0.496568 at tt, 0.474545 at fast_hot; 679, 680 and 654 CPU-s, 568, 564 and 561 k iterations):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - setting
     - slow_cold: CPU-s (iterations), D_out, shift %FS
     - tt
     - fast_hot
   * - trtol 20, 0.2 ns
     - 525 (374 k), 0.499645, -0.007
     - 517 (377 k), 0.496909, +0.034
     - 566 (377 k), 0.475290, +0.075
   * - trtol 20, 0.2 ns, KLU (kept)
     - 503 (374 k), 0.499662, -0.005
     - 457 (377 k), 0.496918, +0.035
     - 442 (377 k), 0.475295, +0.075
   * - trap, trtol 20, 0.2 ns
     - 389 (294 k), 0.499755, +0.004
     -
     -
   * - two phases: reltol 1e-3 to 5.4 us, then trtol 20; 0.2 ns
     - 415 (318 k), 0.499663, -0.005
     -
     -

Kept (the trapezoidal rule, tried again later, failed in CI, "CI time over its budget"): gear, reltol 1e-4, trtol 20,
KLU, a maximum step of 0.2 ns (`tran 0.1n 10u 5.9u 0.2n uic`), in the dout and startup decks' own `.option` line.
It cuts the iterations by 34% (568 k to 374 k) and the step count to 171
points a period, and moves D_out by -0.005, +0.035 and +0.075 %FS at slow_cold, tt and fast_hot; the 0.5 us
pieces of the window agree within 0.0005, as in the baseline. KLU changes D_out by under 0.00002 and saves only
part of the 7% spent in factor and solve. The startup deck at slow_cold and 85 C gives t90 = 1.1399 us against
1.1383 us (199 against 291 CPU-s, 146 k against 230 k iterations), and at fast_hot and -40 C 0.4334 us
against 0.4328 us (272 against 380 CPU-s, 193 k against 275 k); the kick decays and both TIAs settle in all
four runs. The two-phase
run (stop, `option`, `resume` on a `.tran` card) saves another 15% but its loose first phase is the kind of
setting that failed above, and it is not kept.

signoff writes its [spice] options at the top of a deck and the deck's own `.option` line after them, and
ngspice takes the last value of each option, so the deck's line wins; the trim bench includes the dout deck's
body and takes the same settings. [spice] is unchanged, since it reaches the .noise, AC and clock runs, where
KLU breaks .noise and trtol was not measured.

The aim is missed: the unit is 503 CPU-s at slow_cold under a load of 10 to 13 on 8 cores (about 420 s at the
baseline's 1.12 ms an iteration on a quieter machine), 2.8 times 180. What remains is 88 points a period at the
maximum step and 81 at the clock edges, 3.6 iterations each, 1.1 to 1.3 ms an iteration, 89% of it in device
evaluation; no solver setting measured here holds D_out within 0.1% FS with fewer.

CI time from the unit: today's sign-off holds about 30 units, 30 x 500 CPU-s = 15 000 CPU-s, 31 minutes on 8
cores and 125 minutes on 2 (against 42 and 170 at the baseline's 680), before the builds, the noise,
stability and clock benches and the extraction. The finished sign-off's 60 units would take 63 minutes on 8
cores and 250 on 2, over the 120-minute CI limit on 2 cores. Timed again alone on a quiet machine, after C_in
and C_drr were resized (`/usr/bin/time signoff sim signoff/rovant.toml dout --corner slow_cold --at dl=5n -j 1`,
commit 133c0ee), the whole command took 356 CPU-seconds with the channel's LVS included: 2.0 times the aim, and
about 45 minutes on 8 cores and 180 on 2 for 60 units. The old array was not timed alone, so the difference
from 503 is not split between the load and the array, which changed only capacitor sizes.

The benches' own time-outs: dout 40 minutes, startup 30, trim 120 (at least two whole-circuit runs in one
command, three or four with the search). The slowest unit here took 11.4 minutes of wall time under a load of
13 with the old settings and 8.4 with the kept ones, a start-up run 6.4 and 4.6; a 2-core runner at half this
machine's speed doubles that.
rovant/bench.py no longer times its own ngspice runs, so the configuration's minutes is the only time-out.

The extracted channel's own cost, at the old settings and in one session (the dout deck at slow_cold, dL = +5 nH,
`signoff sim signoff/rovant.toml dout --corner slow_cold --at dl=5n`, three runs side by side under a load of 6
to 12): the schematic channel 596 CPU-s; Magic's extraction finger by finger (425 MOS instances against the
schematic's 65 devices) had not finished after 1782 CPU-s, when signoff stopped it at 30 minutes, so more than
3.0 times the schematic's; the same extraction with its parallel fingers merged into 66 devices
(layout/merge_fingers.py, `make extract`) 616 CPU-s, 1.03 times. Over 1.3 times is the plan's bound, so every
whole-circuit run of rovant.toml simulates the merged netlist, which signoff checks against the schematic as the
project's own extraction (`extracted` in the configuration). The drawn channel's own configuration simulates
Magic's netlist as it is, in AC runs only.

Transfer on the extracted channel
---------------------------------

With the sensor channel extracted, transfer_tt was missed at -10 nH. The dout bench at tt (a fresh-clone run of
`.ci/run` at commit 59f6935, stopped once the dout runs had ended) read -3.99, -2.60, -1.17, +0.21 and +1.47 %FS
at -10, -5, 0, +5 and +10 nH, against -1.26 to +1.17 %FS on the schematic channel with its wire estimates: the
slope 2.7% high and D_out -1.17% FS at dL = 0 and code 32. Both parts are in the extracted coupling capacitances.

- Slope. The summing node S couples 23.3 fF to LSEN and 23.0 fF to LREF, through the unit array's top-plate straps
  and the row lines under them. That adds about 2.3% to both C_in and C_drr, which cancels in the stand-off but
  raises the sensor channel's gain, on top of the tank-capacitance term of about 1.2% ("Transfer slope at
  typical"). beta is C_ref over the sensor's whole C_in, so C_ref now has a sixth unit of 2.5 fF (the trim LSB's
  1.24 um square, with its twin on LSEN), 102.5 fF against 0.1 x 1.023 pF. When the reference channel is drawn,
  its own coupling from S to LREF adds to C_ref and this unit is to be sized again. (Superseded: C_in and C_drr
  are now sized for the coupling and C_ref has its five units again; see the next section.)
- Offset. The trim bit 5 node, which the on switch joins to S at code 32, couples 2.13 fF to LREF and 0.67 fF to
  LSEN; with S's own 0.37 fF the other way, C_drr is 1.09 fF larger than C_in, about -1.1% FS. Routing B5 with
  equal coupling to both tank nodes is the fix; it is inside the transfer and offset limits and is not made
  here.

Offset with the nominal-rule code on the extracted channel
----------------------------------------------------------

Before the model's search existed, the trim bench took the code of the nominal rule 32 + lmis / 0.25 nH. On the
extracted channel that code missed the offset rows: at tt, lmis = -6 nH and code 8, D_out is -2.42% FS, and two
of the fixed-seed samples read -2.06 and -3.29% FS (fresh-clone run of `.ci/run`, commit 53883a7), against -0.87
and -0.80 to -0.11% FS on the schematic channel. The summing node's coupling to the tank nodes (23 fF to each, see
"Transfer on the extracted channel") adds to C_in and C_drr alike, so a 2.5 fF step of the array is 0.244 nH of
coil mismatch instead of 0.25 nH, and 24 codes from 32 are 0.13 nH (1.3% FS) short of 6 nH; the bit 5 node's
coupling and the die's own offsets come on top. A search picks the nearer code from transistor runs and is not
held to the rule; the fix in the channel is one unit fewer in both C_in and C_drr, which gives back 0.25 nH a step
and lets C_ref return to five units.

Fixed by the units' size rather than their number, since one unit fewer breaks the array's point symmetry.
An AC run through the drawn channel with the mixer held (benches/blocks/trim_balance.sp, on the merged extraction
at tt) split the miss: the array alone gave 0.248 nH a step and left code 32 balancing +0.106 nH, and the rest of
the whole front end's 0.244 nH (1.6%) is, by analysis and not by a separate run, the tank's own gain term,
V = jw L I / (1 - w^2 L C), which makes the sensor coil's voltage grow faster than lmis (w^2 L C is about 1.5%
with the node's 1.5 pF). So C_in and C_drr are now drawn 2.5% smaller in area than the
trim array's 3.6 um cell, which brings the whole C_in, S's 23 fF strap coupling included, back to 1.0 pF and the
array's step to 0.254 nH (0.25 nH with the tank's term). The generator draws plates on a 0.01 um grid, and one
grid step on all 46 C_drr units moves the balance by 0.25 nH, a whole LSB; so C_in is 50 units of
3.56 x 3.55 um and C_drr 28 units of 3.55 x 3.55 um and 18 of 3.55 x 3.54 um (rows 1 and 5 and one pair of row 3,
point-symmetric), which leaves code 32 balancing -0.043 nH in the AC run. C_ref is back to five units and its
twin on LSEN with it. The bit 5 node's extra coupling to LREF is inside that balance and was not rerouted.

After the change (`signoff sim signoff/rovant.toml trim --corner tt`, with its six fixed-seed samples; the same
for slow_cold and fast_hot without samples; all on the merged extraction): at lmis = -6 and +6 nH with the
nominal-rule codes 8 and 56, D_out is +0.56 and +0.48% FS at tt, +0.55 and +0.49% FS at slow_cold, and +0.92
and -0.37% FS at fast_hot; the samples read -1.23 to +1.39% FS at -6 nH and -1.39 to +1.48% FS at +6 nH. The dout bench at tt reads -0.47, -0.08, +0.34, +0.73 and
+0.98% FS at -10, -5, 0, +5 and +10 nH (transfer_tt), and the noise bench at tt 1.96 pH, against 1.99 before:
the smaller C_in lowers the channel gain by 0.6% to 28.6 mV/nH and G_lf by 2% to 12.5. D_out at +5 nH is
0.5073 (tt), 0.5060 (slow_cold) and 0.5009 (fast_hot), ratios of 0.997 and 0.987 to typical, as before. The
fresh-clone run of `.ci/run` at commit 0bdc129 read the same offset, dout and tt noise figures, and 2.44 pH at
fast_hot (2.47 before).

Planted Miller fault on the drawn channel
-----------------------------------------

The first planted Miller slip changed only ota_core's schematic. Once the sensor channel was drawn, its merged
extraction no longer matched that schematic, so signoff refused every stability run of the fault instead of
failing it, and the fault counted as not caught (fresh-clone run of `.ci/run`, commit 53883a7). The patch now
draws the capacitors at a quarter of their area in the layout script as well, keeping their wiring, and its build
remakes the layout and the extraction; the stability bench then reads -4.0 and +0.9 deg at tt, -40 and 85 C
(`signoff sim signoff/rovant.toml stability --corner tt` on a patched copy), and signoff's own fault run
(`signoff run signoff/rovant.toml --only faults` in a fresh clone, stopped once the fault's run had ended and
before its clean comparison) read -8.1 to +5.0 deg at all six corners and temperatures.

Crossed corners
---------------

`make crossings` (benches/blocks/crossings.sh, outside CI) runs every block's shortest deck and the noise bench's
resolution estimate once at each crossing that the specification's ranges allow, each run in its own folder under
build/blocks/crossings/, and benches/blocks/crossings_table.py prints the rows of the table below from those
folders. The block decks go through benches/blocks/run.sh, which takes a process, a res/cap corner, a supply and a
temperature; the noise bench gets a header written as signoff writes one for a corner, the leaf cells with the
drawn sensor channel's merged extraction, and the crossing's variables. The comparator's deck is comp_clk.sp (the
clock bench, the row's own deck); the OTA's is ota_gain.sp. ss with bcs passives runs at slow_cold's 1.08 V and
-40 C and ff with wcs passives at fast_hot's 1.32 V and 85 C, so that each differs from a locked corner in its
passives alone; sf and fs run with typical passives, since no passive corner goes with a mixed process. The table
is from the run at commit 3e9e9ff (the oscillator's pair at 160 um; 8 569 CPU-s with seven runs at once);
the noise bench simulates the sensor channel's schematic with its extracted capacitance, as it says, and its
figures are estimates. The locked corners were not run by this script; their figures are in the README's
results. Figures as printed; a budget is the plan's for the block, a row the locked limit.

.. list-table::
   :header-rows: 2

   * - crossing
     - bias_op: V_CM/VDD
     - osc_enoff: headroom V / g_m/2 : 3/R_p / R_sw ohm / decay
     - comp_clk: duty % / I mA / lag ps
     - mixer: R_on ohm / gain
     - ota_gain: A0 dB / A0 at swing dB / GBW MHz / I mA
     - trim_array: DNL LSB / R_on C w
     - tia_startup: settled
     - channels: worst err %FS / ripple mV
     - noise: res_ph pH at D_out = 1 / at D_out = 0 / g_lf / tank V at D_out = 0
   * - budget or row
     - 0.37
     - <= 1.0 / >= 1 / <= 150 / 1
     - 49.8 to 50.2 (row) / <= 0.6 / none
     - none
     - >= 76 / within 6 of A0 / >= 300 / <= 1.2
     - <= 0.1 / <= 0.01
     - 1
     - <= 3 (row) / <= 3
     - <= 2 (row), 1.6 the design's / none / none / none
   * - ss wcs 1.08 V 85 C
     - 0.3699
     - 1.157 / 0.76 / 122 / 1
     - 50.28 / 0.16 / 834
     - 276 / 0.970
     - 75.6 / 68.7 / 142 / 1.12
     - 0.011 / 0.0092
     - 1
     - 2.39 / 6.8
     - 1.94 / 1.79 / 14.8 / 0.479
   * - ff bcs 1.08 V 85 C
     - 0.3700
     - 1.010 / 0.85 / 118 / 1
     - 50.06 / 0.43 / 22
     - 197 / 0.984
     - 72.1 / 64.4 / 183 / 1.20
     - 0.023 / 0.0079
     - 1
     - 2.56 / 8.4
     - 1.84 / 1.70 / 10.6 / 0.511
   * - ff bcs 1.08 V -40 C
     - 0.3701
     - 1.027 / 1.28 / 67 / 1
     - 50.03 / 0.29 / 2
     - 147 / 0.991
     - 83.8 / 81.1 / 257 / 1.14
     - 0.020 / 0.0054
     - 1
     - 2.58 / 7.4
     - 1.36 / 1.25 / 10.3 / 0.566
   * - ss wcs 1.32 V -40 C
     - 0.3700
     - 1.224 / 1.30 / 71 / 1
     - 50.06 / 0.29 / 374
     - 130 / 0.993
     - 86.5 / 85.8 / 213 / 1.19
     - 0.011 / 0.0075
     - 1
     - 2.43 / 8.1
     - 1.20 / 1.10 / 14.3 / 0.631
   * - ss bcs 1.08 V -40 C
     - 0.3701
     - 1.161 / 1.08 / 74 / 1
     - 50.08 / 0.09 / 571
     - 229 / 0.979
     - 83.8 / 82.4 / 246 / 1.09
     - 0.020 / 0.0075
     - 1
     - 2.53 / 6.4
     - 1.47 / 1.36 / 10.2 / 0.537
   * - ff wcs 1.32 V 85 C
     - 0.3699
     - 1.047 / 0.90 / 126 / 1
     - 49.83 / 0.82 / 363
     - 146 / 0.991
     - 71.9 / 70.0 / 160 / 1.30
     - 0.011 / 0.0077
     - 1
     - 2.59 / 10.1
     - 1.56 / 1.43 / 15.0 / 0.579
   * - sf typ 1.08 V -40 C
     - 0.3701
     - 1.103 / 1.22 / 89 / 1
     - 50.06 / 0.17 / 398
     - 202 / 0.983
     - 82.9 / 80.6 / 226 / 1.11
     - 0.004 / 0.0081
     - 1
     - 2.50 / 6.4
     - 1.32 / 1.21 / 12.2 / 0.562
   * - sf typ 1.08 V 85 C
     - 0.3700
     - 1.088 / 0.82 / 148 / 1
     - 50.03 / 0.27 / 379
     - 251 / 0.975
     - 68.1 / 59.0 / 159 / 1.16
     - 0.004 / 0.0086
     - 1
     - 2.55 / 7.2
     - 1.80 / 1.66 / 12.6 / 0.508
   * - fs typ 1.08 V -40 C
     - 0.3701
     - 1.103 / 1.22 / 54 / 1
     - 50.06 / 0.16 / 428
     - 162 / 0.989
     - 84.9 / 82.9 / 226 / 1.10
     - 0.004 / 0.0139
     - 1
     - 2.47 / 7.0
     - 1.40 / 1.29 / 12.1 / 0.542
   * - fs typ 1.08 V 85 C
     - 0.3700
     - 1.090 / 0.82 / 97 / 1
     - 50.07 / 0.25 / 408
     - 212 / 0.982
     - 76.2 / 70.2 / 160 / 1.15
     - 0.004 / 0.0084
     - 1
     - 2.45 / 7.9
     - 1.91 / 1.77 / 12.6 / 0.489

What stops working or misses, by crossing:

- Resolution row (at most 2 pH): 1.20 to 1.94 pH at D_out = 1 (estimates), met at every crossing; the most at
  ss, wcs, 1.08 V, 85 C, where the tank swings 0.479 V (2.05 pH and 0.449 V with the oscillator's pair at 80 um;
  see "Resolution at the hot end of the low supply"). Over the design's own 1.6 pH are the four crossings at 85 C
  and 1.08 V: ss, wcs (1.94), ff, bcs (1.84), sf (1.80) and fs (1.91). Their largest sources are the input pair's
  1/f, then the folding sinks XM3 and XM4, raised by G_lf; wcs passives raise G_lf to 14.8.
- Clock duty row (49.8 to 50.2%): 50.28% at ss, wcs, 1.08 V, 85 C, where PH1 stays high 50.71% of the period and
  PH2 50.15%; 49.83 to 50.08% elsewhere (comp_clk.sp). It is listed in signoff/pending. The deck reads the duty at
  the 140th rising crossing of its input current (2.8 us); a copy that printed it at more crossings read 59.3,
  53.8, 52.3, 51.3, 50.8 and 50.3% at the 70th, 90th, 100th, 110th, 120th and 140th at this crossing, and 49.81,
  50.01 and 50.05% at the 110th, 120th and 140th at tt, so the duty loop has not settled there when it is read.
- OTA gain (A0 at least 76 dB, within 6 dB of it at full swing): 75.6 and 68.7 dB at ss, wcs, 1.08 V, 85 C; 72.1
  and 64.4 at ff, bcs, 1.08 V, 85 C; 71.9 and 70.0 at ff, wcs, 1.32 V, 85 C; 68.1 and 59.0 at sf, 1.08 V, 85 C;
  76.2 and 70.2 at fs, 1.08 V, 85 C. Three changes were tried (see "OTA gain at the crossings"). GBW is 142 to
  257 MHz against 300 everywhere, as at the locked corners.
- OTA current (at most 1.2 mA each): 1.30 mA at ff, wcs, 1.32 V, 85 C. Comparator current (at most 0.6 mA): 0.82
  mA there. Comparator lag: 834 ps at ss, wcs, 1.08 V, 85 C.
- Oscillator with EN low: the EN switch is 54 to 148 ohm, within its 150 ohm at every crossing (the most at sf,
  1.08 V, 85 C; 151 ohm with the pair at 80 um), and the 10 mV kick decays at every crossing. Headroom (1.010 to
  1.224 V against 1.0) misses as at the locked corners; g_m/2 against 3/R_p (0.76 to 1.30 against 1) misses at the
  five crossings at 85 C (0.76 to 0.90), as at fast_hot.
- Trim switches (R_on C_bit w at most 0.01): 0.0139 at fs, 1.08 V, -40 C; 0.0092 at most elsewhere.
- Channels: the transfer error stays within 2.6% FS at every crossing on the schematic sensor channel with ideal
  clocks; the ripple, 6.4 to 10.1 mV against 3, misses as at the locked corners.
- Bias (V_CM/VDD 0.3699 to 0.3701), mixer gain (0.970 to 0.993), trim DNL (0.023 LSB at most) and the TIA's
  start-up from VDD (settled everywhere) hold at every crossing.

The OTA gain, the clock duty and the block budgets are not mended here; they stand in signoff/pending.

Noise bench's tank from the oscillator alone
--------------------------------------------

The noise bench took the tank's amplitude from a run of osc_lc in a passive tank with estimated loads: 0.555,
0.571 and 0.575 V differential at fast_hot, tt and slow_cold, while the whole front end swings 0.589, 0.583 and
0.557 V at dL = 0, so the order of the corners was inverted, and D_out = 1 was driven at the amplitude of
D_out = 0. Each case now takes its tank, Vo,sen and Vo,ref from a short run of the whole front end at its own dL
(benches/noise_tank.sp, 3.6 us), and the bench fails if the amplitude or Vo,ref still moves by more than 0.5%.

Resolution at the hot corner, revised
-------------------------------------

Three levers that cost no current were weighed before the tank amplitude (the last attempts above moved the
amplitude and lost the ratiometric goal). Runs are `signoff sim` of the bench and corner named, at the commit
named, and every resolution figure is an estimate.

The sensor channel's extra sources at 85 C. In the held-phase runs at fast_hot the sensor channel showed the 1/f
of ota_core's XM9B (1.93 uV at the output before G_lf) and of the trim switches MS4, MG5 and MS3 (1.41, 1.32 and
0.82 uV), which the reference channel did not (its held total 3.64 uV against the sensor's 4.80; the bench's own
dL = 10 nH deck, rerun by hand from the run of commit 022316e). At code 32 the off switches MS4 and MS3 and the
on bit's ground switch MG5 leak from S to VSS: 175 nA at fast_hot, 8 nA per um of width at V_GS = 0 and 0.49 V,
and more at a longer gate (65 nA at 0.25 um, 112 nA at 0.5 um for 8 um), so a longer switch is no lever. Feeding
those 175 nA into S from a DC source removed the 9.4 mV differential offset of the held phase but left XM9B at
1.93 uV. Holding the trim array's S pin on a DC source instead, so that S keeps no conductance to VSS, removed XM9B
and the switches, and the sensor channel's held total fell to 3.64 uV, the reference channel's. So the cause is
the off switches' small-signal conductance from S to VSS (a few Mohm at 85 C), which a held phase hangs on one TIA
input: the OTA's output common-mode noise (XM9B biases the folding sinks) then turns differential through R_f. With
the mixer switching, S alternates between the inputs and that path lies at f_exc. The circuit keeps its switches;
the noise bench's baseband runs now keep both mixers open, and the runs through the mixers hold each phase. XM9B
and the switches are gone from every source list (noise bench, every corner, commit a1ef12e).

The reference channel scaled by k. C_ref becomes k x 0.1 pF, C_dummy falls by the same amount so that S_ref keeps
2.0 pF, R_f,ref is R_f / k by k - 1 more of tia's R_f units in parallel, and C_f is unchanged. Its G_lf falls to
1 + (G_lf - 1) / k while Vo,ref keeps its scale. At k = 5 (commit 7e198a0) the fast_hot figure at D_out = 1 fell
from 2.44 to 2.34 pH with the old bench, which still used the sensor's G_lf for both channels. But C_ref's loading
of LREF is C_ref (1 - V_S/V_LREF), and S_ref swings about 6% of LREF at k = 5 against 1.2% at k = 1, so the 25-unit
twin on LSEN loaded it about 30 fF more than C_ref loaded LREF: the offset at dL = 0 rose from +0.34 to +0.83% FS at
tt (dout, tt). k = 3 is kept (commit a2087f7): 15 units of C_ref and of its twin, C_dummy 1.78 pF, R_f / 3. Its
G_lf is 4.8 at tt against the sensor's 12.5, and the reference channel's output noise power at D_out = 1 is 0.14
of the sensor's at every corner (noise bench). The held-phase shares at f_exc (benches/blocks/share.sp, drawn
sensor channel against the schematic reference) are 0.779 and 0.772 at tt, 0.771 and 0.765 at fast_hot and 0.781
and 0.773 at slow_cold, so the ratio of the two moves by 0.2% over the corners.

The input pair at twice its width (1600u/1u, the same current, drawn in four rows by commit ed3c6b4). In the
held-phase deck at fast_hot, rerun by hand with the pair widened, each input device's 1/f fell from 2.04 to 1.44
uV, and sens_channel signed off with 62.7 degrees least (sens_channel.toml, fast_hot, 85 C, commit 457007c). But
D_out at +5 nH rose to 0.5135 at tt and 0.5048 at fast_hot, 0.983 of typical against the ratiometric goal's 0.98
(dout, commit 457007c), and with the reference channel scaled it fell to 0.970 to 0.9745 (dout at tt and
fast_hot on commit 8b392f3 at k = 5, and on that commit changed to k = 3 and to reference estimates of INP and
INN taken from the drawn channel's extraction, not committed). The larger pair also lowered the tail node by its
V_SG, and A0 at sf, 1.08 V, 85 C fell from 68.1 to 63.1 dB (ota_gain.sp, commit 39cf06d). The wider pair was
taken back with its layout (commit f9456c3), and the reference channel's wire estimates stay at the plan's values.

Result. With the reference channel at k = 3, the bench's own tank and the mixers open at baseband, resolution is
1.47 pH at tt, 1.34 at slow_cold and 1.67 at fast_hot at D_out = 1 (1.36, 1.24 and 1.54 at D_out = 0; noise
bench, commit a1ef12e; schematic channel with its extracted capacitance; estimates). The row is met at every
locked corner. fast_hot is over the design's own 1.6 pH: its largest sources are the input pair's 1/f, 21 uV each
at the sensor output with G_lf, then XM3 and XM4. The tank amplitude was not raised.

OTA gain at the crossings
-------------------------

A0 misses 76 dB at 1.08 V and 85 C at every process, most at sf (68.1 dB, 59.0 at full swing; ota_gain.sp). The
first stage's stack from the tail to X1 holds XM1 and its PMOS cascode XM1C above X1, and the NMOS cascode XM3C and
the folding sink XM3 below it, and X1 sits at the second stage's V_GS. At sf, 1.08 V, 85 C the tail is at 0.706 V
and X1 at 0.442 V, which leaves 0.26 V for XM1 and XM1C against about 0.31 V of V_dsat, so XM1C is in triode; at
ff X1 falls, and XM3C is in triode instead. Three changes were run at the ten crossings and the locked corners
(ota_gain.sp on scratch copies of ota.spice, A0 / A0 at swing in dB):

- XM1C and XM2C at 200u instead of 100u: 1 to 1.6 dB more everywhere (sf 69.6 / 61.1, ss, wcs, 1.08 V, 85 C 77.2 /
  70.0, ff, bcs, 1.08 V, 85 C 73.3 / 65.5, ff, wcs, 1.32 V, 85 C 72.5 / 70.6), not enough.
- XM6 and XM7 at 120u instead of 40u, which lowers X1: sf 70.8 / 69.3, but ff, bcs, 1.08 V, 85 C 59.7 and fast_hot
  61.0, XM3C in triode.
- XM6 and XM7 at 80u/1u with XM1C at 200u: sf 75.3 / 66.8, ss 80.6, but ff, wcs, 1.32 V, 85 C 70.5 and fast_hot
  74.6, under the budget at a locked corner.

X1's window between the two cascodes closes at 1.08 V and 85 C across the skew of the two processes, so no sizing
of the second stage or the cascodes alone closes the budget. A folding sink with less V_dsat (XM3, XM4 and their
bias replicas wider) would open the window from below; a first try that widened the sinks and all their replicas
lost the operating point. The budget stays open in signoff/pending; it holds the TIA's gain error, and the
linearity row is met on the model at the locked corners.

CI time over its budget
-----------------------

The fresh-clone `.ci/run` of commit c8b9dff took 112 minutes against the project's 95, though every row and fault
passed. signoff starts the rows' runs in the order of the locked rows and keeps eight going: the 18 trim points
ran for 60 minutes, 14 of them with three transistor runs because the first pick missed the final code by one
(9 against 8 at tt and its samples, 13, 6, 59 and 51 at the other corners), and model_check, a row of the last
wave, then ran its block runs and its two transistor runs one after another for 33 minutes, so the faults began
at 100 minutes. model_check now runs its two transistor runs beside its block runs (847 s at tt alone, the same
figures; the whole CI was not run again). The trim bench's first pick is the lever left: scaled by the first
run's Vo,ref, as the plan's run budget asks, and with the model's defaults taken from the present circuit, a
pick that lands takes a point from three runs to two.

The fresh-clone CI of commit edf2cb6, with model_check's two more transistor runs a corner and the model's tank
runs at -10, 0 and +10 nH, did not finish within CI's 120 minutes. Its work was estimated from the benches' run
counts at about 40 500 CPU-seconds for the rows and 2 000 for the faults, about 100 minutes on 8 cores before the
builds. Two cuts followed:

1. The whole-circuit decks (dout, startup, the model's tank and channel runs, the noise bench's tank run) integrate
   by the trapezoidal rule instead of gear, at the same reltol 1e-4, trtol 20 and 0.2 ns maximum step. The dout
   deck at dL = +10 nH, six runs side by side in one session (`signoff sim` decks rerun by hand, user CPU from
   /usr/bin/time): 233.6 against 281.6 CPU-s at tt, 221.2 against 269.1 at slow_cold, 219.3 against 276.5 at
   fast_hot (17 to 21% less); D_out 1.01442, 1.00980 and 1.01252 against 1.01479, 1.00860 and 1.01337 (-0.037,
   +0.120 and -0.085% FS); f_exc 0.09% higher. The trapezoidal rule keeps an undamped LC
   oscillation's amplitude and lowers its frequency by (w h)^2 / 12, 0.03% at 100 points a period, so gear's
   figures lie about 0.12% low in f_exc and the trapezoidal ones are the nearer. With the rule: startup at
   slow_cold and fast_hot t90 0.805 to 1.403 us, model_inl at fast_hot INL 0.128% FS (`signoff sim`, one corner
   set each). The first study's failures with the trapezoidal rule were at 0.4 and
   0.5 ns steps or at reltol 1e-3, neither of which is used.
2. `.ci/run` starts the drawn channel's sign-off beside the front end's instead of before it.

The fresh-clone CI of commit 488ccd9, with both cuts, ended after 3196 s (53 minutes; 22 654 thread-seconds of
runs) with SIGNOFF FAIL: the trim point at fast_hot, +6 nH mismatch, stopped in its code-32 run at 6.818 us with
"timestep too small" at lsen_l, the same failure as in the first study of "Run cost": a step that runs into a
clock edge is rejected down to 1e-22 s, and the undamped rule keeps the ringing of the stiff modes that a
rejected step leaves. Every other run of the rows and faults passed. The failed deck, rerun by hand in one
session (the first four side by side, the last two side by side after them; user CPU from /usr/bin/time):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - setting (all reltol 1e-4, KLU, 0.2 ns)
     - CPU-s
     - D_out
     - tank amplitude, V
     - f_exc, MHz
   * - trapezoidal, trtol 20
     - 195
     - failed at 6.818 us
     -
     -
   * - trapezoidal, xmu 0.49, trtol 20
     - 279
     - 0.61019
     - 0.5882
     - 50.249
   * - trapezoidal, trtol 7
     - 347
     - 0.60954
     - 0.6020
     - 50.246
   * - gear, trtol 20
     - 341
     - 0.60990
     - 0.6006
     - 50.201
   * - trapezoidal, xmu 0.495, trtol 20
     - 254
     - 0.60996
     - 0.5951
     - 50.247
   * - trapezoidal, xmu 0.499, trtol 20 (kept)
     - 248
     - 0.60989
     - 0.6006
     - 50.246

xmu below 0.5 mixes the backward Euler rule into the trapezoidal one: a stiff mode's ringing falls by a factor
xmu / (1 - xmu) a step, 0.996 at 0.499, and an LC tank is damped a little more as xmu falls (at 0.49 its amplitude
is 2% under gear's). At 0.499 the run passes the edge, D_out is gear's within 0.001% FS and the amplitude within
0.01%. The fresh-clone CI of commit 1212738, with xmu 0.499 in the five whole-circuit decks, stopped the same way
after 40 minutes: the trim point at tt, +6 nH, mismatch sample 4, at its run at code 56, timestep too small at
1.962 us at lsen_l (it was stopped there; the rest of its work had passed so far). A rule that fails at one clock
edge in some fifty runs cannot gate CI, so the five decks integrate by gear again, as in every CI that passed; the
second cut, the overlapping sign-offs, stays. The fresh-clone CI of commit 86e423f, gear and the overlapping
sign-offs, took 4123 s (69 minutes, 28 088 CPU-seconds) on 8 cores with no other simulation beside it, both
sign-offs SIGNOFF PASS: the rows 3521 s, the faults 581 s, the trim bench 12 899 thread-seconds against 23 921 in
the CI of commit c8b9dff, since the scaled first pick was final at 15 of the 18 points.

Model channel runs that had not settled
---------------------------------------

The model's channel transfer, compression and the channel's own offset come from one run of the front end on
driven coil nodes in six segments (benches/model_channels.sp). The first cut gave each segment 1 us after a first
of 3 us, and the compression fit read V_lim = 2.2 V at tt, an INL of about 0.2% FS from the tanh term alone. A
look at the outputs in 0.2 us steps showed why: the front end wakes about 1 us after power-up and its outputs and
common mode still crept by 0.9 mV between 2.4 and 3 us, and the jump from code 8 to code 56 kicked the sensor
output by 200 mV, which decayed with a time constant of 0.15 us and was still 0.5 mV off at the window. The
half-scale segment, measured while the creep went on, read 0.46% above the line through the two full-scale ones.
The first segment now settles 4 us and each of the others 1.5 us (ten time constants), the codes 8 and 56 sit at
the two ends so that the array moves by 24 codes at a time, and the fit finds no compression at tt (V_lim at its
linear bound, INL 0.16% FS from the tank term; model_inl at tt).

Model against the transistors
-----------------------------

The agreement row (model_check, D_out at +5 nH and code 32, within 2%) took three attempts, each a change of how
the model's tank is taken from block runs.

1. Each coil node's capacitance from the fundamental of the drive sources' currents in the channel run: 2.98 pF
   (LSEN) and 2.92 pF (LREF) at tt. The model read +2.08% at tt (0.5178 against 0.5073) and an INL of 0.16% FS
   against the transistors' 0.09% (the dout record at tt). Under anti-phase drive the oscillator's capacitance
   between the tank nodes counts twice, and its pair's gate capacitance is bootstrapped by the tail for the
   common mode, so most of it is no load of one coil alone.
2. The netlist's capacitors on each tank node, in an AC run at the corner (rovant/tank.py): 1.50 and 1.52 pF at
   tt. The model read -0.71% (slow_cold), +0.49% (tt, the same parameters with the model rerun) and +2.46%
   (fast_hot, 0.5132 against 0.5009): the transistors lose slope at fast_hot that the model did not have.
3. As 2, plus the tank's common-mode load, the oscillator's: in the channel run the segments move V_LSEN alone,
   so the sum of the two nodes' currents against the sum of their voltages gives an admittance (2.23 mS and
   -0.59 pF beyond the capacitors at tt, 2.67 mS at fast_hot, 1.87 mS at slow_cold, fit within 2 to 8 uA). The
   model solves both coil voltages with it. It reads -0.65% (slow_cold), -1.47% (tt) and -1.36% (fast_hot), and
   an INL of 0.07, 0.07 and 0.20% FS (model_check at each corner; the INL from the same parameters swept in 41
   points). This model stood until the transistors were found to bow at fast_hot, where it could not follow
   them (see "Linearity at fast_hot").

The transistors' own record then (``make transfer`` at commit bbff26e) showed a curvature at fast_hot that the
model did not reproduce: D_out was -1.0017, -0.4985, +0.0028, +0.5009 and +0.9960 at -10, -5, 0, +5 and +10 nH,
0.57% FS from the end-point line at dL = 0, against 0.09% at tt and 0.10% at slow_cold.

Linearity at fast_hot
---------------------

The transistors' D_out bowed 0.54% FS at fast_hot against the linearity limit of 0.3%, while the model, which
judged the locked row, read 0.19%. A bench of three dout runs (commit 076b516, since folded into model_check) read
-1.0022, +0.0040 and +0.9994 at -10, 0 and +10 nH; the same deck by hand read +0.035% at tt and -0.141% at
slow_cold (signed here and below: the centre above the line through the ends is positive).

Where the bow came from. The three runs were repeated for 3 us at fast_hot with the coil nodes, the clock and the
current into each mixer switch saved, and the ratio formed at each stage. Coil voltages through ideal capacitors
into ideal virtual grounds, demodulated with the circuit's own clock, bowed +0.43% FS (their fundamentals alone
-0.06%); the currents that entered the mixers +0.46%; D_out +0.54%. The tank's odd harmonics at the sensor summing
node carried it. A run with the tank amplitude held over dL (the tail device scaled by hand in each run, 1.0516 at
-10 nH and 0.959 at +10 nH) bowed +0.10% FS in D_out: not the harmonics but their growth with the swing made the
bow. At fast_hot the oscillator's PMOS loads (200 um) kept 0.12 V at the peak of LSEN (1.32 V against 1.20 V) and
their current swung from 0.32 to 0.43 mA over a period. Each load left saturation at its own node's peak, and the
current it lost there was an odd harmonic of that node alone that grew with that node's swing: the odd harmonics of
V_LSEN + V_LREF at +10 nH were 0.13, 0.15 and 0.07% of V_LREF (3rd, 5th and 7th), against 0.05, 0.08 and 0.04% at
-10 nH.

Attempts, each three runs at fast_hot:

1. A four times longer R_B in the comparator, whose coupling into its gain stage is a high-pass near 18 MHz, so
   that the clock's angle follows f_exc less: its change over the range fell from 1.55 to 1.28 degrees, but the
   angle itself moved by 14 degrees and the ideal-capacitor ratio bowed -0.25% FS. Taken back.
2. The PMOS loads at 100 um, so that V_SG rises and the tank's common mode falls from 0.88 to 0.81 V: the loads
   keep 0.20 V at the peak, their current swings 0.35 to 0.41 mA, and the odd harmonics of V_LSEN + V_LREF at
   +10 nH are 0.02, 0.05 and 0.03%. D_out bows +0.154% FS at fast_hot, +0.024% at tt and -0.045% at slow_cold (the
   dout deck by hand at each corner). Kept. At slow_cold the common mode falls from 0.52 to 0.47 V, the tail sits
   deeper in triode and the amplitude falls from 0.555 to 0.529 V; start-up at slow_cold and 85 C takes 1.41 us
   instead of 1.19 (startup bench).

The model then needed the mechanism itself, so that its row would read such a bow. Its channel runs drive the coil
nodes with pure sines, and its tank's common-mode load came from those runs, where the oscillator does not set the
swing. It now takes the tank from three short runs of the whole front end at -10, 0 and +10 nH: the common-mode
load of the oscillating tank, the clock's lag against the displacement, and harmonics 2 to 9 of both coil nodes and
of the clock, turned into each summing node's current through its capacitors and each channel's share at the
harmonic (a held-phase AC run), and demodulated with the clock's own harmonics. Two first cuts missed: the
harmonics carried at the share of f_exc read +0.30% FS at fast_hot against the transistors' +0.15% (a Python
copy of the model on the same runs; the channel passes 84% of its share at the 3rd harmonic and 70% at the 9th,
later in phase), and the harmonic phasors taken by a trapezoid on the runs' uneven steps read 1.35%, since the
fundamental leaked into the small harmonics (rovant.model.phasor now integrates the runs' piecewise-linear
waveforms exactly). The model reads -0.055 (tt), -0.088 (slow_cold) and +0.094% FS (fast_hot) against the
transistors' +0.024, -0.045 and +0.154, and with the 200 um loads at fast_hot 0.47% against 0.54%. The channel
run's added segment (-0.05 of the coil amplitude) separates an even-order term of the TIA, which reads 0.8e-3 /V
at tt. The transistors still bow 0.04 to 0.08% FS more than the model at every corner. From the currents that
enter the mixers (3 us runs) to D_out (10 us runs) the transistors add +0.03 to +0.08% FS; the model does not
carry that part, and its cause was not found. In the fresh-clone CI of commit 86e423f model_check's seven-segment
parameters put the model's centre at -0.080, -0.121 and +0.078% FS against the transistors' +0.024, -0.045 and
+0.156 (tt, slow_cold, fast_hot), 0.08 to 0.10% FS below them.

A list of negative numbers in ngspice
-------------------------------------

The first model sweep returned 22 points of 41. ngspice's `compose ... values -10 -9.5 -9` reads the negative
numbers as one difference and builds a single point of -105. The model deck now sets each point by its own `alter`
line, which also serves a sweep of one point (a one-point `compose` is a scalar that can't be indexed).

The trim search's first pick
----------------------------

With the model's first defaults (g_s = 1, a 0.6 V tank) the trim bench's first search at tt and -6 nH picked code
13: anchored at code 32 only, the model's slope was about 25% steeper than the transistors'. The refit on the
transistor runs at codes 32 and 13 moved the second search to code 8, which the third transistor run confirmed
(offset +0.56% FS, trim bench at tt). This is the sequence doing its job (design review, R3), but each such point
costs a third whole-circuit run. The model's defaults are now the typical corner's block-run parameters, so that
the first pick starts from the right slope.

Density rules in the trim search's flow
---------------------------------------

The first routed trim search left no routing violation, but the kit's final DRC reported 12 density markers: Activ
17% and GatPoly 11% of the block against at least 35% and 15%, Metal1 to Metal5 12 to 27% against 35%. The flow's
fill adds metal only, and the core ring's margin held nothing. A 400 um core inside the ring's 16.5 um margin, with
decap cells placed before detailed routing, still left Metal2 at 34.0% and Metal3 at 34.6%. The block is now a
250 um die that is all core, on the platform's grid without its ring (the TopMetal stripes are the supply pins),
with decaps and fillers placed before detailed routing and the ports on the west edge: no marker, and a least
slack of +0.11 ns (hold at the fast corner; flow bench). The decaps make the block 0.062 mm2 and double the
detailed router's time.

Resolution at the hot end of the low supply
-------------------------------------------

The PMOS loads at 100 um (see "Linearity at fast_hot") cost the resolution row at ss, wcs, 1.08 V, 85 C, inside
the specification's supply and temperature ranges, where it was met with the 200 um loads. The project's row
resolution_hot_low_supply holds the noise bench to 2 pH there; at commit 1b784fc it read 2.05 pH at D_out = 1 and
1.91 at D_out = 0 with the tank at 0.449 V differential (signoff sim, estimates).

Cause. The loads are a diode at DC and set the tank's common mode to VDD - V_SG; at 100 um V_SG is larger and the
common mode lower. With EN low at that crossing the pair's V_GS left the tail 0.12 V of V_DS against its V_dsat of
0.24 V and 0.53 mA (osc_enoff.sp), where tt has 0.70 mA. Oscillating in the passive tank and loads of the block
decks, the oscillator drew 0.60 mA against 0.73 at tt, and the swing follows that current (0.459 V against 0.560).
The output noise, led by the OTA input pair's 1/f raised by G_lf (14.8 there), does not fall with the swing, so the
resolution rises by the swing's ratio.

Attempts, each run on commit 1b784fc with its change. The first three are oscillator-only runs in the passive tank
(the set-up of osc_startup.sp and osc_cm.sp) at that crossing and at the locked corners; the last two are also
whole-circuit runs (signoff sim, one corner or crossing each). The fourth is commit 3e9e9ff.

1. The loads at 200 um again: 0.501 V at the crossing, but at fast_hot they keep 0.157 V at the peak of each node
   against 0.233 V, the linearity fault. Not taken.
2. The tail and its diode twice as wide, for a lower V_dsat at the same current: 0.468 V (+2%). Too little.
3. The pair at 160 um: a lower V_GS leaves the tail 0.19 V instead of 0.15 V, 0.65 mA and 0.502 V. The whole
   circuit read 1.89 pH at the crossing (noise bench), but the pair also switches more fully, fast_hot swung 2%
   more, its loads kept 6 mV less at the peaks, and the transistors' INL at fast_hot was 0.188% FS against 0.155%
   for the 80 um pair in runs beside it (the dout deck at -10, 0 and +10 nH, extracted sensor channel); the
   4 f_exc common mode at slow_cold rose from 7.2 to 8.6 mV (osc_cm.sp), a fifth over a budget that the circuit
   already misses. Left out.
4. As 3, with the tail at 53.5 instead of 55 times the 10 uA reference (107 um in 11 fingers), so that fast_hot
   keeps the 80 um pair's swing. Kept: at the crossing the tank swings 0.479 V and the noise bench reads 1.94 pH at
   D_out = 1 and 1.79 at D_out = 0 (G_lf 14.8); at fast_hot the loads keep 0.232 V at the peaks (0.233 before),
   and the transistors' INL is 0.170% FS against the same 0.155%; start-up at slow_cold takes 0.82 us
   at 85 C (1.41 before) and 0.56 us at -40 C (startup bench). With EN low the pair's g_m/2 is now 0.90 to 1.08 of
   3/R_p (0.70 to 0.80 before) and the headroom at slow_cold 1.16 V (1.18); the 4 f_exc common mode is 7.7 mV at
   slow_cold (7.2), 3.4 mV at tt (2.6) and 2.1 mV at fast_hot (1.6), and the 2 f_exc part at slow_cold fell from
   5.1 to 3.3 mV (osc_cm.sp). The INL's rise with the swing held is not separated; the pair's larger gate
   capacitance, which lowers f_exc by about 0.5%, is a candidate.

The fresh-clone CI of commit 5243de7 (both sign-offs pass, 4556 s) reads the row at 1.94 pH, and every row at the
locked corners holds. The runs above left out linearity at slow_cold, where the transistors now bow -0.169% FS at
dL = 0 from their end-point line (-0.045% in the CI of commit 86e423f) and the model's linearity row reads 0.246%
(0.095%), against the 0.3% limit; at fast_hot they read 0.170 and 0.121% (0.156 and 0.101). The pair's least V_DS
over a period, at its drain's trough, fell from 0.066 to 0.033 V at slow_cold and from 0.070 to 0.037 V at tt
(oscillator-only runs in the passive tank), and tt's INL did not move (0.023%), so whether the slow_cold bow comes
from the pair near triode is not separated. Resolution reads 1.52, 1.39 and 1.67 pH at tt, slow_cold and fast_hot
(1.49, 1.41 and 1.65 before) and start-up 0.44 to 0.82 us (0.53 to 1.41).
