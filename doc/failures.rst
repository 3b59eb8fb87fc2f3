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

The first whole-circuit runs (dout at tt) gave D_out = 0.959 at dL = +10 nH and -0.980 at -10 nH, which misses
the transfer limit of 3% FS at +10 nH, while the channels alone, driven from ideal sinusoids and clocks
(channels.sp), follow dL/(beta Lref) within 0.3% FS. Part of the difference was traced to the tank: with an ideal
differential negative resistance in place of the oscillator the coil voltages keep the ratio of their inductances
(1.0505 at +5 nH, where 1.05 is ideal and the rest is the channels' load), while a cross-coupled pair whose sources
are held at AC ground loads the tank nodes' common mode, which the coil imbalance creates, and moves the ratio by
one to two percent of D_out. An oscillator with an NMOS tail and a slow common-mode loop on its PMOS loads kept the
ratio at 1.0505 in a block run at every corner, but it has not been built into the schematic yet, and the rest of
the slope and the even-order part are not explained. The row stays pending with its measured figure.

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
