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
