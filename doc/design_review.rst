Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was shown with a failing case worked by hand; the plan was changed
as the fix says, and no limit was eased. A second reading of the plan, also by hand and with nothing simulated,
added the cases S1 to S4. The last column names the run or test that covers each finding, or says that nothing
covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The mixer moves the 2.0 pF summing node between the OTA inputs each half period, a switched-capacitor
       resistor of about 10 kohm. The OTA's baseband noise and offset see a gain G_lf = 1 + 2 R_f f_exc C_S
       (about 13), which a held-phase .noise does not see, so resolution would have read 2.6 to 3.7 pH as under
       2 pH.
     - serious
     - OTA 1/f noise of at most 0.45 uV/rtHz at 10 Hz, offset sigma at most 0.5 mV, A0 of at least 76 dB. The
       noise bench measures G_lf in a clocked transient and applies it to the OTA's baseband noise.
     - noise bench (g_lf beside res_ph); tests/test_noise.py (folding and G_lf arithmetic with known answers)
   * - R2
     - The sensor's net current and the reference current are in anti-phase, so identical mixer wiring gives
       D_out = -dL/(beta Lref).
     - serious
     - The sensor mixer's outputs are crossed (PH1 to N, PH2 to P); the model is to carry signed phasors and the
       search is to raise the code on a positive sample.
     - transfer_tt over -10..+10 nH; tests/test_dout.py (flipped sign case)
   * - R3
     - A model anchored only at code 32 turns its slope error into offset after a 24-code trim (1.2% FS at a 2%
       slope error).
     - serious
     - Each trim point runs the transistors at code 32, searches, runs them at the first pick, refits the offset
       there, and searches again.
     - trim bench at every corner and sample: the transistors at code 32, the search (the RTL through d_cosim)
       on the model anchored there, the transistors at its pick, offset and slope refitted, the search again,
       and a third run where the code moved; it prints each search's code (offset and offset_mismatch rows)
   * - R4
     - At A0 = 60 dB the TIA's loop gain A0/G_lf leaves a gain error of 1.6 to 3.1% and INL near 0.6% FS; a
       static OTA sweep would hide it.
     - serious
     - A0 of at least 76 dB at mid-swing and within 6 dB at full swing. The model's V_lim and channel transfer
       come from channel runs with the mixer switching.
     - stability bench prints a0_db at every corner; model_inl takes V_lim and the channel transfer from one
       run of the front end on driven coil nodes with its own comparator switching the mixers (linearity row);
       ``make transfer`` records the transistor transfer over -10..+10 nH at every corner (doc/transfer.csv)
   * - R5
     - The model loaded the reference coil with C_drr(code), although LREF carries the whole array at every code,
       and ignored the 60 fF growth of the sensor summing node from code 32 to 56.
     - moderate
     - C_se,r is the whole array at every code; the sensor channel transfer is taken at several codes.
     - the model's C_se,r is the netlist's capacitors on LREF, the whole array at every code; g_s(code) is a
       quadratic through channel segments at codes 8, 32 and 56 (model_inl, model_check)
   * - R6
     - At slow_cold a transmission gate across the tank is at or below threshold in both halves, so the
       oscillator runs with EN low.
     - moderate
     - An NMOS-only switch of L about 1 um, at most 150 ohm at slow_cold.
     - startup bench (decay_ok beside t90_us) at every corner and both temperatures
   * - R7
     - V_CM from IBIAS times a resistor reached 0.435 V at slow_cold, leaving 45 mV of OTA input headroom and
       raising the mixer's R_on by 30 to 55%.
     - moderate
     - V_CM = 0.37 VDD from an rppd ratio; R_f of 60 kohm.
     - dout and stability at slow_cold
   * - R8
     - The CPU count left out fault re-runs and per-die runs: about 85 whole-circuit runs, over the 30-minute aim.
     - moderate
     - Six mismatch samples, planted circuit faults on short rows, one timed slow_cold run.
     - one timed slow_cold run and the CI wall time, both in the README
   * - R9
     - LREF carries 77.5 fF more than LSEN (the whole array against C_in), about 0.8% FS of offset at code 32 that
       moves with the capacitor corners.
     - minor
     - A 77.5 fF dummy on LSEN with a replica of a bit switch's junctions, beside twins of C_ref and C_comp.
     - transfer_tt at dL = 0
   * - R10
     - The output formula had a factor of 2 too many.
     - minor
     - Full scale is (2/pi) I_pk R_f.
     - dout at dL = 10 nH (amp_v, dout)
   * - R11
     - The OTA's loop gain at 100 MHz is about 0.6 at a GBW of 150 MHz, so the plan's claim of loop gain at
       2 f_exc was false.
     - minor
     - GBW of at least 300 MHz; the datasheet states that the ripple is held passively and cancels in the ratio.
     - dout prints ripple_mv at dL = 10 nH

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With IBIAS late, leakage can leave the OTA outputs and inputs near VDD; the PMOS input pair is then cut
       off, the NMOS second stage stays off, and the TIAs hold their outputs at VDD. No bench looked for it.
     - serious
     - A detector in the OTA's CMFB turns on two small PMOS pull-ups on the second-stage gates when the outputs
       stick high; they are off in normal operation.
     - startup bench: both TIAs start from VDD with IBIAS late, and t90_us is printed only when they settle at
       V_CM (tia_settled); block deck tia_startup.sp at every corner
   * - S2
     - The layout never enters sign-off, so the stability row could pass on the schematic while wiring lowers the
       extracted phase margin, and an LVS error would pass.
     - serious
     - A configuration of kind analog for sens_channel, with DRC, LVS and the stability row on its extracted
       netlist at every corner.
     - sens_channel.toml: DRC, LVS and the stability row on the extracted channel at every corner and at -40
       and 85 C
   * - S3
     - The NMOS pair's grounded sources move the tank's common mode at 2 f_exc; C_in and C_drr add for common
       mode, and a clock duty error rectifies this current into offset beyond the ratiometric limit.
     - moderate
     - The case held: the tank's 2 f_exc common mode is 1.1 to 4.2 mV per node (osc_cm.sp). A duty loop in the
       comparator equalises the averages of PH1 and PH2 and holds the duty within 0.07% of 50% at every corner
       (comp_clk.sp, comp_osc.sp), which leaves at most 0.09% FS of offset from this term. The oscillator was
       later rebuilt as an NMOS pair on a current tail for the transfer slope (see the design failures, "Transfer
       slope at typical"); its 2 f_exc common mode is now 0.9, 3.6 and 0.7 mV at tt, slow_cold and fast_hot
       (osc_cm.sp), and the duty loop is unchanged.
     - comparator block decks comp_clk.sp and comp_osc.sp (duty at every corner); dout_p5_high and dout_p5_low
   * - S4
     - Taking the model's V_os from the +5 nH transistor run lets a slope error of the model pass the agreement
       row.
     - moderate
     - model_check takes V_os from a separate transistor run at dL = 0 and code 32 (six whole-circuit units).
     - model_check: V_os from its own transistor run at dL = 0 and code 32, then the model against a second
       transistor run at +5 nH (model_agreement row)

Third review
------------

The layout of the sensor channel, its loop-break pins, its extraction and configuration, the crossed corners and
a new CPU budget were reviewed before they were built, by hand and with nothing simulated. Each finding was
checked against the schematics, benches and the sign-off command's help, and the plan was changed as the fix
says. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With the CMFB inside the ota cell, it senses the OTA's own outputs, so a probe between the OTA outputs and
       the feedback network leaves the CMFB loop closed and measures the closed-loop common-mode gain through
       R_f instead of the CMFB loop, which has the least margin.
     - serious
     - tia places ota_core and ota_cmfb directly, and the CMFB senses OUTP and OUTN, the network side. The
       stability decks refuse a common-mode loop whose low-frequency gain is under 20 dB.
     - stability bench of rovant.toml (loops 2, 4, 6 and 8 print their low-frequency gain, 54 to 65 dB) and of
       sens_channel.toml (loops 2 and 4)
   * - R13
     - Extracted finger by finger, the sensor channel holds about three times the MOS instances of the schematic,
       which multiplies the cost of every whole-circuit run; trim points that repeated model transients added
       more.
     - serious
     - Time one extracted unit before fixing the target; if it costs more than 1.3 times the schematic's, the
       channel's netlist is a C-only extraction with parallel fingers merged. The trim bench takes no channel
       transients of its own.
     - the run-cost table in the design failures ("Run cost") and the README's run cost
   * - R14
     - The reference channel joined its OTA outputs to VORP and VORN inside the cell and the comparator's input
       stage had no pins, so both loops could be probed only in hand copies, which had drifted (C_dummy 1.90,
       1.98 and 2.0 pF in three places).
     - moderate
     - Both channels carry the split pins OAP, OAN beside their outputs, and comp_clk carries YA (the input
       inverter's drains) beside Y (R_f, C_l and the wire); rovant_fe joins them. The stability decks probe the
       real cells between these pins and keep no copy.
     - stability bench (benches/stability.py over stability_channels.sp and stability_comp.sp)
   * - R15
     - R_f drawn as N straight segments gains about 140 ohm of heads per extra segment, which LVS cannot see:
       +0.23% of sensor gain each.
     - minor
     - R_f is one straight rppd in the layout as in the schematic; only the CMFB sense resistors may be
       segmented.
     - transfer_tt and the dout_p5 rows on the extracted channel
   * - R16
     - Removing the wire estimates from the drawn channel's schematics leaves the noise bench, which keeps the
       schematic channel for its ammeter, without wire load, so G_lf reads about 1.4% low.
     - minor
     - The noise bench adds the extracted capacitance of the summing node, the inputs and the outputs, read from
       the extracted netlist, to its schematic channel and prints what it added.
     - noise bench (prints the added capacitances beside g_lf)

Fourth review
-------------

The drawn channel as built, the datasheet and the run budget were reviewed after the first sign-off with the
channel drawn, from its reports and netlists. Each finding below names the run that now covers it, or says that it
is open and with which later work it comes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The linearity row is met on a model that holds g_s, g_r, the clock angle and the tank's common-mode load
       constant, so it cannot bow, while the transistors' own transfer bows by 0.57% FS at fast_hot.
     - serious
     - Find the bow's mechanism by runs, mend it in the circuit, and give the model the mechanism with
       parameters from more than one amplitude; compare shapes within 0.1% FS.
     - The cause was the oscillator's PMOS loads leaving saturation at each tank node's peak; they are 100 um now.
       model_check holds the transistors to 0.3% FS at every corner; the model takes its tank from runs at
       three displacements (design failures, "Linearity at fast_hot").
   * - R18
     - The noise bench took the tank amplitude from osc_lc alone with estimated loads, which inverted the order
       of the corners against the whole circuit and drove D_out = 1 at the amplitude of D_out = 0.
     - serious
     - Each case's amplitude, frequency and outputs come from a short run of the whole front end at its dL
       (benches/noise_tank.sp).
     - noise bench (amp_d0_v, amp_d1_v, f_exc of each case)
   * - R19
     - At D_out = 1 the reference channel's noise adds in full, since C_ref and C_dummy give it the sensor
       channel's G_lf with a tenth of the signal capacitor.
     - serious
     - The reference channel at three times C_ref (0.30 pF) with R_f / 3 and C_f unchanged (R27); five times
       was tried and left a larger loading mismatch on the tank (design failures, "Resolution at the hot corner,
       revised").
     - noise bench (res_d1_ph, g_lf_ref); dout rows and the ratiometric goals
   * - R20
     - The 1/f of ota_core's XM9B and of the trim switches MS3, MS4 and MG5 appeared in the sensor channel's
       held-phase runs at 85 C only.
     - moderate
     - Cause found by runs: the off trim switches' leakage conductance from S to VSS, which a held phase puts on
       one TIA input, so the OTA's output common-mode noise turns differential; the clocked mixer moves that
       path to f_exc. The baseband runs now keep both mixers open, and sources before the mixer reach the output
       only through the folded mixer current.
     - noise bench (the five largest sources of each channel and case); design failures
   * - R21
     - The capacitor array balances code 32 with units of three sizes, which holds at typical only.
     - serious
     - One unit size, bit lines in the gaps between rows.
     - open: comes with the drawing of the reference channel
   * - R22
     - PH1 and PH2 end as stubs inside the cell beside S, INN and INP with no shield.
     - moderate
     - Clock pins at the cell's edge with a VSS line between them and S, INP, INN.
     - open: comes with the drawing of the reference channel
   * - R23
     - INP and INN are not mirrored, so the two virtual grounds carry unequal loads.
     - moderate
     - Mirror the two paths, lengths within 5%.
     - open: comes with the drawing of the reference channel
   * - R24
     - R_f has no dummies, the folding loads are 5 + 4 over 4 + 5 units, and some pairs are not interdigitated
       as the datasheet says.
     - minor
     - R_f in the middle with dummies, even unit counts in ABBA order, the datasheet corrected.
     - open: comes with the drawing of the reference channel
   * - R25
     - The datasheet called linearity met while the transistors miss it, its plots named a folder of this
       machine, and it lacked open items, sequencing, the trim interface and current and area by block.
     - serious
     - Open items from signoff/pending; sequencing, trim interface, current and area by block; every figure with
       its run and commit.
     - open: the resolution section is renewed with this revision; the rest comes with the datasheet's revision
   * - R26
     - CI took 90 to 92 minutes of its 120.
     - serious
     - At most 95 minutes; model_inl's channel run holds only its four code-32 segments; the Miller fault is
       signed off with the drawn channel, so that the V_CM fault's three model runs go out together.
     - the fresh-clone CI time in the README: 76 and 85 minutes in two runs of the same circuit (commits 5243de7
       and 679bb22) with the trim bench's scaled first pick and the two sign-offs side by side (112 minutes at
       commit c8b9dff)
   * - R27
     - Scaling C_f with C_ref doubles the reference loop's feedback factor and lowers its input impedance at
       f_exc, so the shares at S part (D_out about 0.91 of its value).
     - serious
     - C_f,ref stays C_f; only C_ref, C_dummy and R_f,ref change.
     - benches/blocks/share.sp (held-phase shares of both channels at f_exc); stability row; transfer_tt;
       dout_p5 rows
   * - R28
     - A longer input pair raises its inversion level and lowers g_m; the gain in noise is about -8% rms.
     - moderate
     - Double the width (1600u/1u) and rerun the common-mode loop.
     - tried and taken back: D_out at +5 nH fell to 0.983 of typical at fast_hot and A0 to 63 dB at sf, 1.08 V,
       85 C (design failures, "Resolution at the hot corner, revised")
   * - R29
     - Eight more whole-circuit units, extra model amplitudes as runs of their own, and the trim bench's third
       runs do not fit the run budget.
     - serious
     - The five-point transfer stays in ``make transfer``; the model's extra amplitudes are segments of its
       channel run; the trim bench scales its model by the first run's Vo,ref.
     - the first two by construction; the trim bench scales its model's g_s by the code-32 run's Vo,ref, and its
       first pick lands at every corner (trim bench, --samples 0)
   * - R30
     - Holding the model within 0.1% FS of the transistors at five points is finer than the solver.
     - moderate
     - Compare shapes, each curve against its own end-point line.
     - model_check prints the model's and the transistors' INL at -10, 0 and +10 nH; the datasheet gives both
   * - R31
     - Halving the PMOS loads lowered the tank's common mode; at ss, 1.08 V, 85 C the tail sat in triode and
       resolution read 2.05 pH.
     - moderate
     - NMOS pair 160 um, tail 53.5:1.
     - row resolution_hot_low_supply

The oscillator's loads
----------------------

The specification names a cross-coupled NMOS/PMOS oscillator. The oscillator is an NMOS pair on a current tail
whose PMOS devices are current sources, their gates holding the tank's common mode through a slow RC. A
cross-coupled pair without its own tail is a diode-like load for the tank's common mode, and when dL is not zero
(V_LSEN + V_LREF)/2 has a part at f_exc, which that load turns into unequal coil currents. The first cut (a PMOS
pair on a tail over a grounded-source NMOS pair) turned the sensor coil by -4.3 degrees, put 15 mV of 4 f_exc on
both tank nodes and took 3% off the transfer slope (dout bench at tt; the design failures, "Transfer slope at
typical"). Both pairs on tails need V_dsat,p + V_SGp + V_GSn + V_dsat,n of about 1.25 V, more than the 1.08 V
supply. With the common-mode-held loads the 4 f_exc part is 3.4 mV at tt (osc_cm.sp), the sensor coil's
quadrature is +2.1 degrees at +10 nH, and transfer_tt reads within 1.26% FS (dout bench at tt). This is kept as a
design choice of the datasheet.
