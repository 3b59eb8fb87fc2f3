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
           |      (C_dummy 1.90 pF to VSS)
           +--||-- C_comp 0.2 pF -- comp_clk --> PH1, PH2 (both mixers)
   IBIAS (10 uA) -- bias --> tail, comparator and OTA currents; V_CM = 0.37 VDD
```

## Results

RESULTS_TABLE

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
