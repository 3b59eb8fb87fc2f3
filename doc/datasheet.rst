Rovant datasheet
================

Rovant is an eddy-current displacement front end in IHP SG13G2, built from sg13_lv devices for a supply of 1.08 to
1.32 V and a temperature range of -40 to 85 C. An LC oscillator near 50 MHz drives a sensor coil and a shielded
reference coil in series. Capacitors turn the two coil voltages into currents. The reference coil's current, in
anti-phase with the sensor's and taken through a trimmed capacitor, cancels the stand-off at the sensor TIA's
virtual ground. A current comparator on the reference coil makes the mixing clock, NMOS switching mixers
demodulate both currents, and two TIAs give the ratiometric output

.. code-block:: text

   D_out = Vo,sen / Vo,ref = dL / (beta Lref),   beta = 0.1,   Lref = 100 nH

so that full scale, D_out = 1, is a displacement of the sensor inductance of dL = 10 nH. D_out is positive for a
positive dL. The technique follows "A 0.6nm Resolution 19.8mW Eddy-Current Displacement Sensor Interface with
126MHz Excitation" (V. Chaturvedi, M. R. Nabavi, J. Vogel, K. A. A. Makinwa, S. Nihtianov, ISSCC 2017, paper 9.9),
rebuilt at 1.2 V with a plain two-stage Miller OTA and a 6-bit cancellation array. A later ADC is to digitise the
two outputs, and a successive-approximation search sets the cancellation code from the sensor output.

Block diagram
-------------

.. code-block:: text

                C_in 0.976 pF (1.00 pF with S's wiring)            R_f 60k || C_f 2.4 pF
      LSEN ---+-------||-------+ S_sen                           +---/\/\---||---+
              |                +--[mixer, crossed]--[ OTA ]------+---------------+--- VOSP / VOSN
     osc_lc   | C_drr 0.894 pF + trim_array (TRIM[5:0], 2.5 fF a step)
     (EN, IB) +-- LREF ---||---+
              |
      LREF ---+--||-- C_ref 0.30 pF --+ S_ref --[mixer]--[ OTA ]------------------------- VORP / VORN
              |                      C_dummy 1.78 pF to VSS      R_f / 3 = 20k || C_f 2.4 pF
              +--||-- C_comp 0.2 pF -- comp_clk --> PH1, PH2 (both mixers)

      IBIAS (10 uA) -- bias --> oscillator tail, comparator and OTA currents; V_CM = 0.37 VDD
      off chip: sensor coil LSEN-MID, reference coil MID-LREF, C_T 47 pF across LSEN-LREF, 1 nF from MID to VSS

The blocks are bias, osc_lc (NMOS cross-coupled pair on a current tail with common-mode-held PMOS loads and an
NMOS tank switch for EN), comp_clk (C_comp into a self-biased inverter TIA, gain stages, a cross-coupled NOR for
the two phases and a duty loop), mixer (two NMOS switches), tia (ota_core and ota_cmfb with R_f, C_f and C_s) and
trim_array. The sensor channel (C_in, C_drr, trim_array, mixer and tia) and the reference channel (C_ref, C_dummy,
mixer and tia) use the same mixer and TIA, and each summing node carries 2.0 pF at code 32. The reference channel
takes three times a tenth of C_in as C_ref and two more R_f units beside each of its tia's R_f, so Vo,ref keeps the
sensor's scale while its G_lf, and with it its noise, falls (see "Resolution estimate"). The sensor mixer's
outputs are crossed so that D_out has the sign of dL.

Pins
----

The ports of rovant_fe are listed below. Levels are at typical unless stated.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Pin
     - Dir
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - One supply for every block.
   * - LSEN, LREF
     - analog
     - common mode VDD - V_SG of the oscillator's PMOS loads, 0.54 to 0.60 V differential peak at tt
     - Tank nodes. The coils, C_T and the MID capacitor are off chip.
   * - EN
     - in
     - CMOS
     - Low shorts the tank through an NMOS switch with the tail biased. High lets the oscillation grow.
   * - IBIAS
     - in
     - 10 uA into the pin
     - The only bias reference.
   * - TRIM5 to TRIM0
     - in
     - CMOS
     - Cancellation code, binary, TRIM5 the most significant bit. Code 32 is nominal.
   * - VOSP, VOSN
     - out
     - V_CM +- 0.14 V at full scale (+- 0.16 V at slow_cold)
     - Sensor TIA outputs, Vo,sen = V(VOSP) - V(VOSN).
   * - VORP, VORN
     - out
     - V_CM +- 0.14 V (+- 0.15 V at slow_cold)
     - Reference TIA outputs, Vo,ref = V(VORP) - V(VORN).

V_CM is 0.37 VDD, taken from an rppd ratio in the bias block. The full-scale output is about 0.28 V differential
at tt and 0.31 V at slow_cold (channel gains of 28.7 and 31.2 mV/nH, noise bench). The tank's common mode is
0.63 V at tt, 0.47 V at slow_cold and 0.80 V at fast_hot (the noise bench's whole-circuit tank run at dL = 0).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Condition
   * - Supply
     - 1.08 to 1.32 V, typical 1.2 V
   * - Temperature
     - -40 to 85 C
   * - Bias current
     - 10 uA into IBIAS. The benches drive it from a current source with 10 Mohm in parallel.
   * - Coils
     - Reference coil 100 nH, sensor coil 100 nH + dL + coil mismatch. Each has a series resistance of 1.571 ohm
       (Q = 20 at 50 MHz), fixed as dL moves.
   * - Displacement
     - dL within +-10 nH (full scale)
   * - Coil mismatch
     - Within the trim range of -8.00 to +7.75 nH
   * - Tank
     - C_T 47 pF between LSEN and LREF, and 1 nF from the coils' common node MID to VSS, both off chip
   * - Loads
     - 1 pF on each of VOSP, VOSN, VORP and VORN
   * - Digital inputs
     - EN and TRIM5 to TRIM0 at CMOS levels (the benches drive EN through 50 ohm and TRIM through 1 kohm)
   * - Start
     - VDD and IBIAS present with EN low, then EN high

The supply current is 3.51 mA at tt with dL = 0 (dout bench).

Corners and views
-----------------

Every row is judged at three corners of process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Rows with a temperature list (stability, start-up) also run each corner at -40 and 85 C. The offset rows run
six fixed-seed mismatch samples at tt besides the corners.

Each figure below names its view. In a whole-circuit run the sensor channel is its layout's capacitance-only
extraction with the parallel fingers merged, and the oscillator, comparator, bias and reference channel are
schematics with junction areas and estimated wire loads. This is called extracted in the tables. The reference
channel's estimates sit on its summing node and outputs (30 fF each) and on its TIA inputs and LREF connection
(20 fF each), and the two clock lines carry 50 fF each. The OTA's two internal estimates were removed when the
sensor channel was drawn, since 10 fF is small beside the 1.64 pF Miller capacitors, so the reference channel's
OTA carries none. A schematic view is the schematic with these estimates. A model view is the Verilog-A model
with the corner's block parameters.

Results
-------

Every figure comes from one fresh-clone run of ``.ci/run`` (commit 5243de7, ``signoff run`` whole on both
configurations), with the bench and corner named in the table, unless the row names another run. The limits are
the specification's. The margin is the distance from the worst figure to the nearest limit, negative where the
limit is missed.

.. list-table::
   :header-rows: 1
   :widths: 13 11 26 9 11 16 14

   * - Row
     - Limit
     - Figure
     - Margin
     - Corner
     - Run
     - View
   * - transfer_tt
     - within +-3 %FS
     - -0.45, +0.03, +0.54, +1.11, +1.49 %FS at -10, -5, 0, +5, +10 nH
     - 1.51 %FS
     - tt
     - dout, tt
     - extracted
   * - dout_p5_tt
     - 0.45 to 0.55
     - 0.5111
     - 0.039
     - tt
     - dout, tt
     - extracted
   * - dout_p5_high
     - at most 0.55
     - 0.5111 (tt), 0.5108 (slow_cold), 0.5093 (fast_hot)
     - 0.039
     - every corner
     - dout, every corner
     - extracted
   * - dout_p5_low
     - at least 0.45
     - as dout_p5_high
     - 0.059
     - every corner
     - dout, every corner
     - extracted
   * - ratio_stability_high
     - at most 1.02 of tt
     - 1.000 (tt is the highest)
     - 0.020
     - every corner
     - dout, every corner
     - extracted
   * - ratio_stability_low
     - at least 0.98 of tt
     - 0.999 (slow_cold), 0.997 (fast_hot)
     - 0.017
     - every corner
     - dout, every corner
     - extracted
   * - offset
     - within +-2 %FS
     - +0.58 / +0.91 (tt), +0.52 / +0.99 (slow_cold), +0.49 / +0.65 (fast_hot) %FS at -6 / +6 nH, at the
       search's codes 8 and 56
     - 1.01 %FS
     - every corner
     - trim, every corner, the search's code
     - extracted
   * - offset_mismatch
     - within +-2 %FS
     - -0.85 to +1.51 %FS at -6 nH (codes 7 and 8), -1.19 to +1.27 %FS at +6 nH (codes 55 to 57), at the
       search's codes
     - 0.49 %FS
     - tt, six samples
     - trim, tt, six fixed-seed samples, the search's code
     - extracted
   * - offset_untrimmed (stretch, printed)
     - none
     - -60.1 / +61.2 (tt), -60.0 / +61.2 (slow_cold), -60.3 / +61.1 (fast_hot) %FS at -6 / +6 nH
     -
     - every corner
     - trim, every corner
     - extracted
   * - resolution
     - at most 2 pH
     - 1.52 (tt), 1.39 (slow_cold), 1.67 (fast_hot) pH at D_out = 1 and 1.40, 1.28, 1.54 at D_out = 0, an
       estimate
     - 0.33 pH
     - every corner
     - noise, every corner
     - schematic channel with its extracted capacitance
   * - resolution_hot_low_supply (the project's own row)
     - at most 2 pH
     - 1.94 pH at D_out = 1 and 1.79 at D_out = 0 at ss, wcs, 1.08 V, 85 C, an estimate (2.05 and 1.91 with
       the oscillator's pair at 80 um, signoff sim of commit 1b784fc)
     - 0.06 pH
     - slow_cold at 1.08 V and 85 C
     - noise
     - schematic channel with its extracted capacitance
   * - resolution_stretch (stretch)
     - at most 1 pH
     - as resolution
     - -0.67 pH, not met
     - every corner
     - noise, every corner
     - as resolution
   * - stability
     - at least 55 deg
     - 61.7 deg least (fast_hot, 85 C, a TIA common-mode loop); 65.2 deg least at slow_cold, -40 C; gain
       margin 8.5 dB least
     - 6.7 deg
     - every corner, -40 and 85 C
     - stability, every corner, -40 and 85 C
     - extracted sensor channel, schematic reference channel and comparator
   * - stability of the drawn channel
     - at least 55 deg
     - 59.8 deg least (fast_hot, 85 C), 67.1 deg most; gain margin 9.5 dB least
     - 4.8 deg
     - every corner, -40 and 85 C
     - sens_channel.toml, stability, every corner, -40 and 85 C
     - extracted (Magic, finger by finger)
   * - startup
     - at most 2 us
     - 0.44 to 0.82 us (slowest slow_cold at 85 C)
     - 1.18 us
     - every corner, -40 and 85 C
     - startup, every corner, -40 and 85 C
     - extracted
   * - power
     - at most 10 mA
     - 3.50 mA
     - 6.50 mA
     - tt, dL = 0
     - dout, tt, dL = 0
     - extracted
   * - linearity
     - at most 0.3 %FS
     - 0.071 (tt), 0.246 (slow_cold), 0.121 (fast_hot) %FS
     - 0.054 %FS
     - every corner
     - model_inl, every corner
     - model
   * - linearity_transistors (the project's own row)
     - at most 0.3 %FS
     - 0.023 (tt), 0.169 (slow_cold), 0.170 (fast_hot) %FS at -10, 0, +10 nH
     - 0.130 %FS
     - every corner
     - model_check's transistor runs, every corner
     - extracted
   * - model_agreement
     - within +-2 %
     - +0.06 (tt), +0.15 (slow_cold), +0.23 (fast_hot) %
     - 1.77 %
     - every corner
     - model_check, every corner
     - model against extracted
   * - logic_bench
     - 0 failures
     - 0 (eleven cases of the search and the Icarus reset test)
     - 0
     - tt
     - logic
     - RTL around the model
   * - logic_route
     - 0 violations
     - 0 (detailed routing 0, final DRC 0)
     - 0
     - slow and fast flow corners
     - flow
     - routed layout of the search
   * - logic_slack
     - at least 0 ns
     - +0.109 ns (hold, fast); setup 11.85 ns (slow) and 14.15 ns (fast), hold 0.345 ns (slow)
     - 0.109 ns
     - slow and fast flow corners, 5% derate
     - flow
     - routed layout of the search
   * - clock_duty (the project's own row)
     - 49.8 to 50.2 %
     - 50.05 (tt), 50.07 (slow_cold), 49.98 (fast_hot) %
     - 0.13 %
     - every corner
     - clock, every corner
     - schematic
   * - DRC and LVS of sens_channel
     - zero errors, match
     - zero errors, match
     -
     -
     - sens_channel.toml
     - layout
   * - planted faults
     - caught
     - the Miller capacitors at a quarter of their area fail the drawn channel's stability row; a C_drr unit
       wired to LSEN fails LVS; the V_CM divider's lower resistor at half its length fails the linearity row
       through the model (V_lim 0.77, 1.01 and 0.67 V, INL 1.75, 1.24 and 1.41% FS at tt, slow_cold and
       fast_hot); the search without its final neighbour step fails the logic bench (11 failures)
     -
     - every corner
     - faults of rovant.toml and sens_channel.toml
     - extracted; layout; schematic bias with the model; RTL

The offset rows hold the code that the trim search picks at each corner and sample (see "Trim search"). The
linearity row is judged on the model, as the specification asks; the project's own row linearity_transistors
holds the transistors to the same 0.3% FS at every corner, from model_check's whole-circuit runs at -10, 0 and +10
nH. The transistors' transfer in five points at every corner, recorded outside CI (``make transfer``,
doc/transfer.csv, commit 5243de7, extracted), lies within 0.170% FS (fast_hot), 0.101% (tt) and 0.169%
(slow_cold) of its end-point line. With the oscillator's PMOS loads at 200 um it bowed 0.54% FS at fast_hot
while the model, which then had no tank harmonics, read 0.19% (design failures, "Linearity at fast_hot").

The resolution row is met at every locked corner since the reference channel was scaled and the noise bench takes
its tank from the whole circuit (design failures, "Resolution at the hot corner, revised"). The crossed corners
(``make crossings``, commit 3e9e9ff, outside CI; estimates) read 1.20 to 1.94 pH at D_out = 1, the most at ss,
wcs, 1.08 V, 85 C, which the row resolution_hot_low_supply holds in sign-off; with the oscillator's pair at 80 um
it read 2.05 pH there (design failures, "Resolution at the hot end of the low supply"), and the table is in the
design failures ("Crossed corners").

Other figures of the same runs are f_exc of 49.5 to 52.1 MHz and a tank amplitude of 0.54 to 0.59 V differential
peak over dL at tt (dout bench), an OTA low-frequency loop gain of 76.5 to 85.9 dB over the corners and both
temperatures (stability bench), and a clocked low-frequency noise gain G_lf of 12.4 (tt), 14.2 (slow_cold) and
10.7 (fast_hot) in the sensor channel and 4.8, 5.4 and 4.1 in the reference channel, with a channel gain of 28.1,
31.8 and 23.2 mV/nH (noise bench).

.. figure:: transfer.png

   D_out against dL: the transistors at five points at tt and at +5 nH at slow_cold and fast_hot (dout bench;
   extracted sensor channel) with the model at each corner's block parameters (model_inl; model), both from the
   fresh-clone run of commit 5243de7. The model's offset is its own here; model_check anchors it on a transistor
   run. The transistors' transfer at every corner is in doc/transfer.csv.

.. figure:: startup.png

   Tank amplitude against time after EN rises, every corner at -40 and 85 C (startup bench, fresh-clone run of
   commit 5243de7; extracted sensor channel).

Design choices
--------------

Excitation near 50 MHz
~~~~~~~~~~~~~~~~~~~~~~

The tank is the two coils in series (200 nH) with C_T and about 2 pF of chip and wiring capacitance, which puts
the excitation near 51 MHz at dL = 0. It moves from 49.5 to 52.1 MHz over dL at tt (dout bench). The published
interface ran at 126 MHz. At 1.2 V the OTA reaches a GBW of about 195 MHz (ota_gain.sp, schematic), so each
mixer edge leaves a ripple at 2 f_exc = 100 MHz on the virtual ground where the OTA's loop gain is only about 1.
At 126 MHz the loop gain there would be well under 1.

The OTA therefore does not hold the virtual ground at 2 f_exc. The ripple is held passively by the capacitance of
each TIA input (C_s of 1 pF, the OTA input pair and the feedback network). Both channels have the same mixer, the
same TIA and the same 2.0 pF summing node, so the ripple acts alike in both and cancels in the ratio D_out. The
measured ripple is 6.8 mV pp differential at dL = +10 nH at tt (dout bench), about twice the plan's 3 mV, and 6 to
11 mV pp in the channel block deck over the corners (channels.sp, schematic). The transfer and ratiometric rows are
met with this ripple. A lower f_exc also lowers G_lf, which grows with f_exc (below), and makes the comparator's
lag a smaller phase. The lag of 0.9 ns behind the quadrature of V_LREF at slow_cold (comp_clk.sp, schematic) is 16
degrees at 50 MHz and enters both channels alike.

Plain two-stage Miller OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each TIA uses a fully differential two-stage Miller OTA with a continuous-time CMFB and neither gain boosting nor
chopping. The input pair is PMOS, 800 um / 1 um in 80 fingers and in weak inversion, for low 1/f noise. The first
stage is cascoded on both sides, since plain NMOS loads gave only 61 dB in this kit (design failures, "OTA gain
with plain NMOS loads"). Each second-stage half draws 0.43 mA, and the Miller network is 1.64 pF with 920 ohm in
each half. The open-loop gain A0 is 82.9, 84.5 and 76.5 dB at tt, slow_cold and fast_hot (ota_gain.sp under
``make crossings``, commit 53883a7, schematic), and the GBW about 195 MHz, kept under the plan's 300 MHz for phase
margin. The stability bench reads a low-frequency loop gain a0_db of 76.5 to 85.9 dB over the corners and both
temperatures. A detector in the CMFB frees the TIA when its outputs stick at VDD after a late bias (design
failures, "TIA stuck at VDD").

The mixer moves the summing node, C_S = 2.0 pF, from one OTA input to the other every half period. That is a
switched-capacitor resistor 1/(f_exc C_S) of about 10 kohm across the TIA inputs, so the OTA's low-frequency noise
and offset reach the output with the gain

.. code-block:: text

   G_lf = 1 + 2 R_f f_exc C_S  (13 for R_f = 60 kohm, f_exc = 50 MHz, C_S = 2.0 pF)

instead of 1, and the TIA's low-frequency loop gain is A0 / G_lf. The noise bench measures G_lf in a clocked
transient as 12.4 (tt), 14.2 (slow_cold) and 10.7 (fast_hot). A0 / G_lf is then 56 to 61 dB, and the gain
error that remains is alike in both channels.

G_lf sets the noise. The OTA's baseband noise times G_lf is the largest part of the resolution estimate. At
fast_hot the sensor output carries 35.8 uV rms over 10 Hz to 2 kHz at D_out = 0, of which 31.8 uV is what G_lf
adds to the OTA's baseband noise and 15.9 uV the noise folded from the odd harmonics (noise bench, fast_hot,
commit 5243de7, schematic channel with its extracted capacitance; an estimate). The OTA's input noise is 0.39
uV/rtHz at 10 Hz against a budget of 0.45 (ota_noise.sp, tt, schematic). The reference channel takes three times
C_ref with R_f / 3, which keeps Vo,ref and lowers its G_lf to 1 + (G_lf - 1) / 3, so at D_out = 1 its noise adds
0.14 to 0.15 of the sensor's power. Chopping would move the OTA's noise away from baseband, but it needs a second clock
and switches at the OTA inputs, whose charge injection lands on the clocked summing node, and gain boosting adds
loops to keep stable in each held phase. Neither was taken. A wider input pair halved its 1/f power but cost the
ratiometric goal at fast_hot and the OTA's gain at the hot crossings, and was taken back (design failures,
"Resolution at the hot corner, revised").

G_lf also scales the offset. The OTA's offset is estimated at 0.13 mV sigma from the kit's mismatch coefficients
(ota_offset.sp, tt, schematic), which is 1.7 mV at the TIA output. In the sensor channel this offset is trimmed
with the stand-off and uses part of the trim range. In the reference channel nothing trims it, and it is a per-die
gain error of D_out

.. code-block:: text

   D_out,die = D_out (1 - G_lf V_os,ref / Vo,ref)

With the reference channel's G_lf of 4.8 at tt this is about 0.2% sigma, from 0.13 mV times 4.8 against Vo,ref of
about 0.29 V at full-scale signal current, and 0.8% at the plan's bound of 0.5 mV sigma. No row holds this error.
The offset rows do not show it either, because Vo,sen is near zero after trim. A system that needs the absolute
gain of D_out must calibrate it.

Cancellation array
~~~~~~~~~~~~~~~~~~

C_drr is a fixed 0.894 pF and a 6-bit binary cap_cmim array of 2.5 fF steps. Bits 5 to 3 are 4, 2 and 1 units of 20
fF, the trim array's 3.6 um cell, and bits 2 to 0 are single capacitors of 10, 5 and 2.5 fF (2.53, 1.775 and 1.24
um squares, sized with the capacitor's perimeter term). Code 32 adds 80 fF, which balances C_in. One step is 2.5 fF
against the 1.0 pF of C_in, that is 0.25 nH of coil mismatch, so the 64 codes span -8.00 to +7.75 nH. Half a step
is 1.25% FS of the 2% offset limit, which sets the step, and the span covers the offset rows' coil mismatch of -6
and +6 nH with 1.75 nH to spare. Every bit's capacitor hangs from LREF at every code and an off bit is switched to
VSS, so the reference coil's load does not move with the code. LSEN carries a 77.5 fF dummy with a replica of the
bit switches' junctions, so both tank nodes carry the same 1.3775 pF. The switches to S are 15, 8, 4.6, 2.6, 1.5
and 0.9 um wide at L = 0.25 um, those to VSS half as wide, which gives R_on C_bit w of 0.0068 at tt and 0.0080 at
slow_cold against 0.01. The array's DNL is 0.004 LSB at tt and at most 0.023 LSB at the crossed corners
(trim_array.sp under ``make crossings``, commit 53883a7, schematic).

The drawn summing node couples 23 fF to each tank node through the unit array's straps. That adds to C_in and
C_drr alike and made a step 0.244 nH, which missed the offset row at -6 nH with the nominal-rule code (design
failures, "Offset with the nominal-rule code on the extracted channel"). C_in and C_drr are therefore drawn 2.5%
smaller in area than the trim cell. C_in is 50 units of 3.56 x 3.55 um (0.976 pF, 1.0 pF with the strap's
coupling), and C_drr is 28 units of 3.55 x 3.55 um and 18 of 3.55 x 3.54 um, placed point-symmetrically. The
array's step on the drawn channel is then 0.254 nH, and 0.25 nH with the tank's own gain term, and code 32
balances to -0.043 nH (trim_balance.sp, AC run with the mixer held, merged extraction at tt). C_ref is five
trim cells, 0.10 pF, a tenth of the whole C_in.

Common-mode-held oscillator loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator is an NMOS cross-coupled pair (160 um / 1 um) on a current tail of 0.55 to 0.72 mA over the
corners (osc_enoff.sp, EN low, schematic). Its PMOS devices (100 um / 0.5 um) are current sources at f_exc whose
gates follow the tank's common mode through 2 x 52 kohm and are held by 1.35 pF to VDD, a pole 11 times below
f_exc. At DC they act as a diode and set the tank's common mode to VDD - V_SG: 0.63 V at tt, 0.46 V at slow_cold
and 0.82 V at fast_hot (osc_cm.sp, schematic). They are no wider, so that they stay in saturation at each node's
peak at fast_hot. At 200 um they kept only 0.12 V there, each lost current at its own node's peak, and that
current, an odd harmonic growing with the node's swing, reached the sensor summing node and bowed D_out by 0.54%
FS (design failures, "Linearity at fast_hot"). The low common mode that this costs at slow devices, 1.08 V and
85 C is met by the pair's width: at 80 um its V_GS left the tail in triode there and the tank swung 0.449 V
(resolution 2.05 pH); at 160 um, with the tail at 53.5 times the 10 uA reference so that fast_hot keeps its swing,
it swings 0.479 V (design failures, "Resolution at the hot end of the low supply").

The specification names a complementary cross-coupled pair. Such a pair without its own tail is a diode-like load
for the tank's common mode, and when dL is not zero (V_LSEN + V_LREF) / 2 has a part at f_exc, which that load
turns into unequal coil currents. The first cut, a PMOS pair on a tail over a grounded-source NMOS pair, turned
the sensor coil by -4.3 degrees, put 15 mV of 4 f_exc on both tank nodes and took 3% off the transfer slope (dout
bench at tt; design failures, "Transfer slope at typical"). Both pairs on tails would need V_dsat,p + V_SGp +
V_GSn + V_dsat,n of about 1.25 V, more than the 1.08 V supply. With the common-mode-held loads the 4 f_exc part
fell from 15 to 2.6 mV at tt (osc_cm.sp, schematic; 3.4 mV with the pair at 160 um), the sensor coil's quadrature
is +2.1 degrees at +10 nH, and the transfer row has no even-order part left.

The choice costs headroom at slow_cold. With EN low the tail is in triode there, since V_GSn + V_SGp + V_dsat,tail
is 1.16 V against the plan's 1.0 V, and the small-signal negative conductance g_m/2 is 0.90 (fast_hot) to 1.08
(slow_cold) of 3/R_p against 1 (osc_enoff.sp at the three corners, schematic). The common mode at 4 f_exc is 3.4 mV
at tt, 2.1 mV at fast_hot and 7.7 mV at slow_cold, over the plan's 4 mV there (osc_cm.sp, schematic). A
capacitor on the tail node raised the 2 f_exc common mode and was removed (design failures, "Oscillator tail
capacitor"). A larger tank amplitude would lower the resolution figure at fast_hot, but the attempts to raise it
broke the 4 f_exc budget or the ratiometric goal and were taken back (design failures, "Resolution at
fast_hot").

Resolution estimate
-------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the resolution is an
estimate, built by the noise bench source by source. Both channels run .noise on a passive tank, and each source
is placed by where it enters.

- Sources after the mixer (the TIA's OTA, R_f, C_f, C_s and CMFB) reach the output at baseband. They are taken
  from a .noise with both mixers open, so that nothing on the summing node hangs on one TIA input (a held phase
  would put the off trim switches' leakage conductance there at 85 C, a path that the switching mixer moves to
  f_exc).
- The OTA's part (ota_core and ota_cmfb) is raised to the low-frequency noise gain G_lf = 1 + 2 R_f f_exc C_S,
  measured in a clocked transient of each channel from a 1 mV step between its mixer and its TIA.
- Sources before the mixer (the trim switches, the plates of C_in, C_drr, C_ref and C_dummy, the mixer switches
  and the coils) are chopped to f_exc, out of the band. They, like every source, reach the output through their
  noise current into the mixer near the odd harmonics of f_exc, from a .noise with the mixer held in each phase.
  That current is folded to baseband with the square-wave weights 8 / (pi^2 n^2) up to the 39th harmonic and
  turned into voltage by the TIA's low-frequency transimpedance.
- The channel powers combine as (P_sen + D_out^2 P_ref) / Vo,ref^2 and are referred to inductance through
  D_out's slope. The tank amplitude, frequency and both outputs come from a short run of the whole front end at
  dL = 0 and +10 nH.
- The oscillator's amplitude noise comes from its tail current's noise, turned into D_out noise through the
  measured sensitivity of the ratio to amplitude. It is printed, and added only where it exceeds a tenth of the
  rest; it stays under that at every corner.

The figure is the worse of D_out = 0 and D_out = 1. The noise runs need an ammeter beside the mixer, so they use
the sensor channel's schematic with the extracted capacitance of S, INP, INN, OAP, OAN, VOSP and VOSN added from
the layout. At D_out = 1 the reference channel adds 0.14 to 0.15 of the sensor channel's output noise power at
every corner, since its G_lf is 4.8, 5.4 and 4.1 at tt, slow_cold and fast_hot against the sensor's 12.4, 14.2
and 10.7 (noise bench, commit 5243de7). The largest sources at every corner are the input pair's 1/f, raised by
G_lf, then the folding sinks' 1/f (XM3, XM4) and XM5's thermal noise folded from the odd harmonics, which ranks
third at fast_hot.

.. figure:: noise.png

   Parts of the sensor output noise at D_out = 0 and the resolution estimate at D_out = 0 and 1, every corner; an
   estimate (noise bench, fresh-clone run of commit 5243de7; schematic channel with its extracted capacitance).

Trim search
-----------

The cancellation code is set by a synthesisable successive-approximation search on one 50 MHz clock, which reads
the sign of Vo,sen from the ADC that later work adds. In the benches a quantiser of the model's output stands in
for the ADC.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - 50 MHz clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - start
     - in
     - Starts a search
   * - sample[9:0]
     - in
     - Signed reading of Vo,sen. A positive sample raises the code.
   * - sample_valid
     - in
     - Marks a new sample
   * - trim[5:0]
     - out
     - Cancellation code to TRIM5 to TRIM0, 32 at the start of a search
   * - busy
     - out
     - High while a search runs
   * - done
     - out
     - High when the code is final
   * - sat
     - out
     - The answer is 0 or 63 and the sample's sign asks for more

A search takes six successive-approximation steps, most significant bit first. Each step sets the bit under test,
waits 512 clocks (10.24 us, about 70 TIA time constants of R_f C_f = 144 ns) for the output to settle, and keeps or
clears the bit on the sign of the next sample. A final neighbour step compares the sample's magnitude at the code
and at its neighbour and keeps the smaller, so the search ends at the nearest code and not at the last code of one
sign, which could leave a whole step of offset. The search then raises done and drops busy. The whole search lasts
seven times 512 clocks (71.7 us) and the wait for each of its seven samples. A sample that never arrives holds
busy.

The trim bench finds the code for each corner and mismatch sample on the model and checks it on the transistors.
It runs the whole front end at code 32 (the printed untrimmed value), searches on the model anchored at that run,
runs the transistors at the first pick, refits the model's offset and slope from the two runs, searches again, and
runs the transistors once more only if the code moved. The offset is D_out of the last transistor run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
     - View
   * - offset after trim at the search's code, -6 / +6 nH, every corner
     - +0.62 / +0.83 (tt), +0.86 / +0.56 (slow_cold), +0.46 / +0.59 (fast_hot) %FS
     - trim, every corner
     - extracted
   * - offset after trim at the search's code, six fixed-seed samples
     - -0.71 to +1.45 %FS at -6 nH, -0.94 to +1.23 %FS at +6 nH
     - trim, tt, six samples
     - extracted
   * - codes picked, every corner and sample
     - 8 and 56 at every corner; 7 or 8 and 55 to 57 over the samples. The first pick, with the model's
       sensor gain scaled by the transistors' Vo,ref at code 32, was final at 13 of the 18 points; samples 4
       and 6 at -6 nH (9, then 8) and samples 2, 5 and 6 at +6 nH (55 then 56, 56 then 55, 56 then 57) took a
       third run
     - trim, every corner and sample
     - model, then extracted
   * - logic bench failures, unknown outputs after reset
     - 0 and 0
     - logic
     - RTL around the model
   * - route violations, worst slack at slow and fast corners
     - 0; +0.109 ns (hold, fast corner)
     - flow
     - routed layout

.. figure:: offset.png

   Offset after trim at -6 and +6 nH, every corner and the six mismatch samples, at the codes that the search
   picked (trim bench, fresh-clone run of commit 5243de7; extracted sensor channel).

Behavioural model
-----------------

The model, rovant_fe in Verilog-A compiled by OpenVAF, gives Vo,sen and Vo,ref from dL, the coil mismatch and the
trim bits. It is continuous-time only and uses signed phasors at the excitation frequency. The tank current I sets
the coil voltages. Each coil carries its series resistance and its node's capacitance to ground
(P = Z / (1 + j w C_se Z), Z = R + j w L), and both nodes carry the tank's common-mode load y, the oscillator's:

.. code-block:: text

   V_sen = +P_s (I - y V_cm),      V_ref = -P_r (I + y V_cm),      V_cm = I (P_s - P_r) / (2 + y (P_s + P_r))

C_se,r holds the whole trim array at every code. The excitation follows the tank as
w = w_0 sqrt(2 L_r / (L_s + L_r)), and the tank current gives the amplitude amp at dL = 0. The summing-node
currents are

.. code-block:: text

   I_sen = j w C_in (V_sen + rho(code) V_ref) g_s(code),      I_ref = j w C_ref V_ref g_r

with rho(code) = C_drr(code) / C_in as a complex sum of bit weights, and complex channel transfers g_s and g_r
that hold the mixer's R_on and the TIA. g_s varies with the code as g_s(32) (1 + gs_lin (code - 32) + gs_quad
(code - 32)^2). Each output is the demodulated current

.. code-block:: text

   V_o = +-(2/pi) R_f Re(I e^(-j phi)),  compressed as V_lim tanh(x / V_lim),  plus V_os

where phi is the phase of the comparator's input current j w C V_ref, lagged by theta; the sensor's sign is
negative for its crossed mixer. Each output settles with a first-order time constant R_f C_f. D_out is
V(vos) / V(vor).

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameters
     - Source at each corner
   * - lref, rcoil
     - The coils, 100 nH and 1.571 ohm
   * - fexc, amp
     - A 3.5 us run of the whole front end at dL = 0 and code 32 (model_tank.sp)
   * - ycm, theta1, theta2
     - The same run at -10 and +10 nH beside it: ycm is the common-mode load that gives the oscillating tank's
       V_LSEN / V_LREF at the two ends, and theta1 and theta2 are the clock's lag behind j V_LREF over the three
       runs, a quadratic in the sensor coil's displacement
   * - hs, hr, hf (each 0 to 2)
     - Harmonics 2 to 9 of both coil nodes and of the clock in the three runs, and each channel's share at each
       harmonic against its share at f_exc (a held-phase AC run, model_share.sp): the summing nodes' harmonic
       currents through C_in, C_drr and C_ref, as each mixer demodulates them with the clock's harmonics, in
       volts at each TIA's output, quadratics in the displacement
   * - rho, rho5 to rho0
     - C_drr(code) / C_in as the sensor channel sees it, from an AC run of the drawn channel over the 64 codes
       (model_array.sp), fitted as bit weights
   * - cses, cser
     - The netlist's capacitors with one plate on LSEN or LREF (the drawn channel's extraction included), in an
       AC run at the corner; a capacitor between the two nodes belongs to the tank and is left out
   * - gs, gs_lin, gs_quad, gr, theta, vlim, k2
     - One run of the front end on driven coil nodes with its comparator switching both mixers, in seven segments:
       codes 8, 32 and 56, half and full scale of both signs and a quadrature step (model_channels.sp). g_s, V_lim
       and the even-order term k2 are fitted at code 32, g_s(code) through codes 8 and 56, g_r takes g_s's phase,
       and theta is the clock's lag
   * - cin, cref, rf, rfref, cf
     - The drawn values, 1.0 pF, 0.3 pF, 60 kohm, 20 kohm and 2.4 pF (g_s and g_r take what differs)
   * - vos_sen
     - A separate transistor run at dL = 0 and code 32 (model_check), or the trim bench's refit

The model's defaults are the typical corner's parameters; the logic bench runs the model with them.

The linearity row is the model's INL over dL = -10 to +10 nH in 41 points against the line through the end
points. The agreement row compares the model with the transistors on D_out at dL = +5 nH and code 32, with V_os
from the dL = 0 run and never from the +5 nH run that it is compared with.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL of the model, 41 points (%FS)
     - centre above the line through -10 and +10 nH: model, transistors (%FS)
     - Model against transistors at +5 nH (%)
   * - tt
     - 0.071
     - -0.085, +0.023
     - +0.06 (0.5114 against 0.5111)
   * - slow_cold
     - 0.246
     - -0.291, -0.169
     - +0.15 (0.5116 against 0.5108)
   * - fast_hot
     - 0.121
     - +0.098, +0.170
     - +0.23 (0.5105 against 0.5093)

The figures are from model_inl and model_check in the fresh-clone run of commit 5243de7 (model; the transistor
runs with the extracted sensor channel). The model's fit finds V_lim of 11.7 V (tt), 100 V, its linear bound
(slow_cold), and 8.0 V (fast_hot) in model_check's seven-segment run, and 7.8, 9.3 and 7.1 V in model_inl's
five-segment run. At the three points the model's centre lies 0.07 to 0.12% FS below the transistors' at every
corner (signed figures from model_check's printed D_out and its model_ends run): it bows the same way at slow_cold
and fast_hot. With the oscillator's pair at 80 um (the CI of commit 86e423f) the transistors bowed -0.045% FS at
slow_cold and the model's row there read 0.095%; the wider pair that gives the tank its swing at ss, 1.08 V, 85 C
moved both, by a cause not separated (design failures, "Resolution at the hot end of the low supply"). The transistors' own row, linearity_transistors, is the one that holds the circuit's bow; the
part that the model misses is in the design failures ("Linearity at fast_hot").

.. figure:: inl.png

   INL of the model over 41 points at every corner (model_inl; model) and the transistors' points at -10, 0, +5
   and +10 nH against their end-point line (model_check's transistor runs; extracted sensor channel), fresh-clone
   run of commit 5243de7.

Layout of the sensor channel
----------------------------

The whole sensor channel (C_in, C_drr, the trim array, the mixer and the TIA) is drawn with the kit's device
generators in 60 589 um2. The 103 unit capacitors form one common-centroid array with the trim units at its
centre and a ring of dummies, and the summing node is on the top plates, which see the least substrate. The OTA's
input pair is two rows of interdigitated blocks with dummies at the ends, and each R_f is one straight rppd, so
that no resistor heads add to R_f. DRC shows zero errors and LVS matches. Magic extracts 425 MOS fingers against
the schematic's 65 devices, and whole-circuit runs use the same extraction with the parallel fingers merged.

.. figure:: sens_channel_layout.png

   Layout of sens_channel (``make render`` on the layout that ``.ci/run`` drew from commit 5243de7).

