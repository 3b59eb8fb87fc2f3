import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from rovant import noise
from rovant.ngspice import MeasurementError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F = 50e6
HARMONICS = np.arange(1, 40) * F


def load_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", os.path.join(ROOT, "benches", "noise.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_weights_of_a_square_wave():
    assert noise.fold_weight(1) == pytest.approx(8 / math.pi ** 2)
    assert noise.fold_weight(3) == pytest.approx(8 / (9 * math.pi ** 2))
    assert sum(noise.fold_weight(n) for n in range(1, 200001, 2)) == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(ValueError):
        noise.fold_weight(2)


def test_white_noise_folds_to_the_same_density():
    density = np.full(len(HARMONICS), 4e-24)
    assert noise.fold(HARMONICS, density, F, 39) == pytest.approx(4e-24, rel=1e-12)
    assert noise.fold(HARMONICS, density, F, 1) == pytest.approx(4e-24, rel=1e-12)


def test_one_harmonic_folds_with_its_weight_and_even_ones_not_at_all():
    third = np.where(np.isclose(HARMONICS, 3 * F), 1.0, 0.0)
    assert noise.fold(HARMONICS, third, F, 39) == pytest.approx(8 / (9 * math.pi ** 2), rel=1e-12)
    second = np.where(np.isclose(HARMONICS, 2 * F), 1.0, 0.0)
    assert noise.fold(HARMONICS, second, F, 39) == 0.0


def test_fold_needs_every_odd_harmonic():
    with pytest.raises(MeasurementError, match="no noise point"):
        noise.fold(HARMONICS[:10], np.ones(10), F, 39)
    with pytest.raises(MeasurementError):
        noise.fold(HARMONICS, np.full(len(HARMONICS), np.nan), F, 39)


def test_integral_of_white_and_of_flicker_noise():
    f = np.logspace(1, math.log10(3e3), 51)
    assert noise.integrate(f, np.full_like(f, 2e-15)) == pytest.approx(2e-15 * 1990, rel=1e-9)
    assert noise.integrate(f, 1e-12 / f) == pytest.approx(1e-12 * math.log(200), rel=1e-9)


def test_integral_must_cover_the_band():
    f = np.logspace(2, 3.5, 31)
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.integrate(f, np.ones_like(f))
    f = np.logspace(1, 3.5, 31)
    with pytest.raises(MeasurementError):
        noise.integrate(f, np.zeros_like(f))


def clocked_output(gain, offset=2e-3, step_at=1.5e-6, stop=2.7e-6):
    # uneven time step and the clock's ripple, as ngspice gives
    u = np.linspace(0, 1, 20001)
    t = stop * (u + 0.01 * np.sin(2 * np.pi * 5 * u) / (2 * np.pi * 5))
    ripple = 5e-3 * np.sin(2 * np.pi * F * t) + 2e-3 * np.sin(4 * np.pi * F * t)
    vd = offset + np.where(t < step_at, -0.5e-3, 0.5e-3) * gain + ripple
    return t, vd


def test_g_lf_from_an_output_step():
    t, vd = clocked_output(13.0)
    assert noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3) == pytest.approx(13.0, rel=2e-3)


def test_g_lf_of_the_wrong_sign_or_windows_swapped_fails():
    t, vd = clocked_output(-13.0)
    with pytest.raises(MeasurementError, match="G_lf"):
        noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3)
    t, vd = clocked_output(13.0)
    with pytest.raises(MeasurementError, match="G_lf"):
        noise.g_lf(t, vd, (2.4e-6, 2.7e-6), (1.2e-6, 1.5e-6), 1e-3)


def test_output_density_adds_the_parts():
    # 4 held, of which 1 from the OTA raised to G = 3 (+8), and 0.5 folded through 2 ohm (+2)
    assert noise.output_density([4.0], [1.0], 3.0, 2.0, 0.5)[0] == pytest.approx(14.0)
    with pytest.raises(MeasurementError):
        noise.output_density([1.0], [2.0], 3.0, 2.0, 0.5)


def test_resolution_in_picohenry():
    # 36 uV rms at 36 mV/nH is 1 pH
    assert noise.resolution_ph((36e-6) ** 2, 0.036) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        noise.resolution_ph(1e-12, -0.036)


def test_worst_picks_the_larger_in_either_order():
    assert noise.worst({"res_d0_ph": 1.2, "res_d1_ph": 0.9}) == ("res_d0_ph", 1.2)
    assert noise.worst({"res_d0_ph": 0.9, "res_d1_ph": 1.2}) == ("res_d1_ph", 1.2)
    with pytest.raises(MeasurementError):
        noise.worst({"res_d0_ph": float("nan"), "res_d1_ph": 1.2})
    with pytest.raises(MeasurementError):
        noise.worst({})


def test_header_names_with_spaces_and_repeats():
    words = ("frequency frequency frequency onoise_r.x1.r1 frequency onoise_n.x1.nr1_end parasitic noise "
             "frequency onoise_m_flicker frequency onoise_m_flicker").split()
    assert noise.header_names(words) == ["frequency", "onoise_r.x1.r1", "onoise_n.x1.nr1_end parasitic noise",
                                         "onoise_m_flicker", "onoise_m_flicker#2"]


def write_named(path, frequency, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"frequency {name}" for name in columns) + "\n")
        for i, f in enumerate(frequency):
            handle.write(" ".join(f"{f:.9e} {values[i]:.9e}" for values in columns.values()) + "\n")


def held_columns(frequency, ota, other):
    whole = np.sqrt(ota ** 2 + other ** 2)
    return {"frequency": frequency, "onoise_n.xsen.x3.x1.xm1.nsg13_lv_nmos": ota,
            "onoise_n.xsen.x3.x1.xm1.nsg13_lv_nmos_flicker": ota, "onoise_n.xsen.x3.xr1.nr1": other,
            "onoise_n.xsen.x3.xr1.nr1_end parasitic noise": other, "onoise_spectrum": whole}


def test_held_densities_split_the_ota_from_the_rest(tmp_path):
    f = np.logspace(1, 3.5, 11)
    write_named(tmp_path / "bb.txt", f, held_columns(f, np.full_like(f, 3e-8), np.full_like(f, 4e-8)))
    scale, columns = noise.read_named_table(tmp_path / "bb.txt")
    whole, ota = noise.held_densities(columns, "xsen.x3.x1")
    assert np.allclose(whole, 25e-16) and np.allclose(ota, 9e-16)
    with pytest.raises(MeasurementError, match="no noisy device"):
        noise.held_densities(columns, "xref.x3.x1")
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 2
    with pytest.raises(MeasurementError, match="add up"):
        noise.held_densities(columns, "xsen.x3.x1")


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no simulation output"):
        noise.read_named_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        noise.read_named_table(tmp_path / "empty.txt")
    (tmp_path / "cut.txt").write_text("frequency frequency frequency onoise_spectrum\n1e1 1e1 1e1\n")
    with pytest.raises(MeasurementError, match="columns"):
        noise.read_named_table(tmp_path / "cut.txt")
    (tmp_path / "scales.txt").write_text("time v(a) frequency v(b)\n1e1 1 1e1 2\n2e1 1 2e1 2\n")
    with pytest.raises(MeasurementError, match="columns"):
        noise.read_named_table(tmp_path / "scales.txt")
    (tmp_path / "nan.txt").write_text("frequency frequency frequency onoise_spectrum\n1e1 1e1 1e1 nan\n"
                                      "2e1 2e1 2e1 1e-9\n")
    with pytest.raises(MeasurementError):
        noise.read_named_table(tmp_path / "nan.txt")


def channel_folder(folder, zt=60e3, isw=2e-12, f_exc=F):
    f = np.logspace(1, math.log10(3e3), 41)
    for phase in (1, 2):
        write_named(folder / f"sen_bb_{phase}.txt", f,
                    held_columns(f, np.full_like(f, 10e-9), np.full_like(f, 40e-9)))
        with open(folder / f"sen_isw_{phase}.txt", "w") as handle:
            for h in np.arange(1, 40) * f_exc:
                handle.write(f"{h:.9e} {isw:.9e}\n")
        with open(folder / f"sen_zt_{phase}.txt", "w") as handle:
            for fz in (10, 31.6, 100):
                handle.write(f"{fz:.9e} {zt:.9e}\n")


def test_channel_power_puts_the_parts_together(tmp_path):
    bench = load_bench()
    channel_folder(tmp_path)
    parts = bench.channel_power(str(tmp_path), "sen", "xsen.x3.x1", 13.0, F)
    band = 1990.0
    held = (10e-9 ** 2 + 40e-9 ** 2) * band
    extra = (13.0 ** 2 - 1) * 10e-9 ** 2 * band
    folded = (60e3 * 2e-12) ** 2 * band
    assert parts["held"] == pytest.approx(held, rel=1e-6)
    assert parts["ota_extra"] == pytest.approx(extra, rel=1e-6)
    assert parts["folded"] == pytest.approx(folded, rel=1e-6)
    assert parts["power"] == pytest.approx(held + extra + folded, rel=1e-6)


def test_channel_power_fails_on_a_missing_phase(tmp_path):
    bench = load_bench()
    channel_folder(tmp_path)
    os.remove(tmp_path / "sen_isw_2.txt")
    with pytest.raises(MeasurementError, match="no simulation output"):
        bench.channel_power(str(tmp_path), "sen", "xsen.x3.x1", 13.0, F)


def test_bench_without_its_netlist_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, "benches/noise.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert read_figures(run.stdout) == {}


def test_folding_at_another_excitation_frequency(tmp_path):
    bench = load_bench()
    channel_folder(tmp_path, f_exc=51.3e6)
    parts = bench.channel_power(str(tmp_path), "sen", "xsen.x3.x1", 13.0, 51.3e6)
    assert parts["folded"] == pytest.approx((60e3 * 2e-12) ** 2 * 1990.0, rel=1e-6)
    with pytest.raises(MeasurementError, match="no noise point"):
        bench.channel_power(str(tmp_path), "sen", "xsen.x3.x1", 13.0, F)


def tank(t, amplitude, f=51.3e6, cm=0.88, growth=0.0):
    # anti-phase nodes with a 2 f_exc common mode and a third harmonic, as the oscillator gives
    envelope = amplitude * (1 + growth * (t - t[0]) / (t[-1] - t[0]))
    phase = 2 * np.pi * f * t + 0.3
    vsen = cm + envelope * np.sin(phase) + 3e-3 * np.cos(2 * phase) + 4e-3 * np.sin(3 * phase)
    vref = cm - envelope * np.sin(phase) + 3e-3 * np.cos(2 * phase) - 4e-3 * np.sin(3 * phase)
    return vsen, vref


def uneven_time(start=2e-6, stop=3e-6, points=40001):
    u = np.linspace(0, 1, points)
    return start + (stop - start) * (u + 0.02 * np.sin(2 * np.pi * 7 * u) / (2 * np.pi * 7))


def test_tank_state_of_a_known_tank():
    t = uneven_time()
    vsen, vref = tank(t, 0.28)
    state = noise.tank_state(t, vsen, vref)
    assert state["f_exc"] == pytest.approx(51.3e6, rel=1e-5)
    assert state["amplitude"] == pytest.approx(0.56, rel=2e-3)
    assert state["common_mode"] == pytest.approx(0.88, abs=2e-4)
    swapped = noise.tank_state(t, vref, vsen)
    assert swapped["amplitude"] == pytest.approx(0.56, rel=2e-3)


def test_tank_state_refuses_a_growing_short_or_broken_tank():
    t = uneven_time()
    with pytest.raises(MeasurementError, match="not settled"):
        noise.tank_state(t, *tank(t, 0.28, growth=0.03))
    short = uneven_time(stop=2.1e-6, points=4001)
    with pytest.raises(MeasurementError, match="crossings"):
        noise.tank_state(short, *tank(short, 0.28))
    vsen, vref = tank(t, 0.28)
    vsen[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        noise.tank_state(t, vsen, vref)
    with pytest.raises(MeasurementError, match="crossings"):
        noise.tank_state(t, np.full_like(t, 0.88), np.full_like(t, 0.88))


SCHEMATIC = """.subckt sens_channel VDD VSS LSEN LREF PH1 PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OAP OAN VOSP VOSN VCM
+ IB
XCIN1 LSEN S cap_cmim w=3.6e-6 l=3.6e-6 m=1
x1 LREF S VSS VDD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_array
x2 S INN INP PH1 PH2 VSS mixer
x3 VDD VSS INP INN OAP OAN VOSP VOSN VCM IB tia
.ends
"""


def schematic_lines():
    return noise.subcircuits(SCHEMATIC)["sens_channel"]


def test_level_nets_of_a_subcircuit():
    nets = noise.level_nets(schematic_lines())
    assert {"s", "inp", "inn", "lsen", "trim5", "ib"} <= nets
    assert not {"trim_array", "mixer", "tia", "cap_cmim", "w=3.6e-6"} & nets


def test_extracted_loads_with_a_known_sum():
    with open(os.path.join(CASES, "sens_channel_extracted.spice")) as handle:
        text = handle.read()
    nets = ("S", "INP", "INN", "OAP", "OAN", "VOSP", "VOSN")
    loads, totals = noise.extracted_loads(text, "sens_channel", nets, noise.level_nets(schematic_lines()))
    expected = {("s", "vss"): 18.2, ("s", "lsen"): 3.0, ("s", "ph1"): 0.5, ("s", "trim5"): 0.3,
                ("inp", "vss"): 11.9, ("inp", "inn"): 0.8, ("inn", "vss"): 12.0, ("oap", "vss"): 9.0,
                ("oan", "vss"): 9.0, ("oap", "vosn"): 1.0, ("oan", "vosp"): 1.0, ("vosp", "vss"): 14.0,
                ("vosn", "vss"): 14.0}
    assert {(a, b): pytest.approx(1e15 * farads) for a, b, farads in loads} == expected
    assert len(loads) == len(expected)
    for net, fF in {"s": 22.0, "inp": 12.7, "inn": 12.8, "oap": 10.0, "oan": 10.0, "vosp": 15.0,
                    "vosn": 15.0}.items():
        assert 1e15 * totals[net] == pytest.approx(fF)


def test_extracted_loads_in_either_order_of_the_nets():
    text = ".subckt cell A B\nCw0 B A 2f\nCw1 A VSS 1f\nCw2 VSS B 3e-15\n.ends\n"
    loads, totals = noise.extracted_loads(text, "cell", ("A", "B"), {"a", "b", "vss"})
    assert sorted(loads) == [("a", "b", pytest.approx(2e-15)), ("a", "vss", pytest.approx(1e-15)),
                             ("b", "vss", pytest.approx(3e-15))]
    loads, totals = noise.extracted_loads(text, "cell", ("B", "A"), {"a", "b", "vss"})
    assert ("b", "a", pytest.approx(2e-15)) in loads
    assert totals == {"b": pytest.approx(5e-15), "a": pytest.approx(3e-15)}


def test_extracted_loads_refuse_a_schematic_a_missing_cell_or_a_garbled_line():
    nets = ("S", "INP")
    with pytest.raises(MeasurementError, match="no sens_channel"):
        noise.extracted_loads(".subckt tia A B\nCw0 A B 1f\n.ends\n", "sens_channel", nets, set())
    with pytest.raises(MeasurementError, match="not the extracted layout"):
        noise.extracted_loads(SCHEMATIC, "sens_channel", nets, set())
    garbled = ".subckt sens_channel S INP VSS\nCw0 S VSS 1f\nCw1 INP VSS\n.ends\n"
    with pytest.raises(MeasurementError, match="without a value"):
        noise.extracted_loads(garbled, "sens_channel", nets, set())
    garbled = ".subckt sens_channel S INP VSS\nCw0 S VSS 1f\nCw1 INP VSS 1..2f\n.ends\n"
    with pytest.raises(MeasurementError, match="not read"):
        noise.extracted_loads(garbled, "sens_channel", nets, set())
    lost = ".subckt sens_channel S INP VSS\nCw0 S VSS 1f\nCw1 INPX VSS 2f\n.ends\n"
    with pytest.raises(MeasurementError, match="net inp"):
        noise.extracted_loads(lost, "sens_channel", nets, set())


def test_bench_channel_loads_fail_clearly_without_the_extraction(tmp_path):
    bench = load_bench()
    (tmp_path / "cells.spice").write_text(SCHEMATIC.replace("sens_channel", "ref_channel"))
    with pytest.raises(MeasurementError, match="can't run without it"):
        bench.channel_loads(str(tmp_path / "cells.spice"), schematic_lines())
    with pytest.raises(MeasurementError, match="can't read"):
        bench.channel_loads(str(tmp_path / "absent.spice"), schematic_lines())
    loads, totals = bench.channel_loads(os.path.join(CASES, "sens_channel_extracted.spice"), schematic_lines())
    assert 1e15 * totals["s"] == pytest.approx(22.0)


def test_bench_adds_the_loads_to_its_channel_copy():
    bench = load_bench()
    lines = bench.with_loads(schematic_lines(), [("s", "vss", 18.2e-15), ("inp", "inn", 0.8e-15)])
    assert lines[-3:] == ["cpex1 s vss 1.82e-14", "cpex2 inp inn 8e-16", ".ends"]
    assert lines[:-3] == schematic_lines()[:-1]
    clash = schematic_lines()[:-1] + ["cpex1 s vss 1f", ".ends"]
    with pytest.raises(MeasurementError, match="cpex"):
        bench.with_loads(clash, [("s", "vss", 1e-15)])
    assert bench.listed([("inp", "vss", 2e-15), ("s", "lsen", 1e-15), ("s", "vss", 3e-15)]) == \
        "S-VSS 3.00 fF, S-LSEN 1.00 fF, INP-VSS 2.00 fF"


def test_clock_phases_at_50_mhz_and_their_order():
    bench = load_bench()
    ph1, ph2 = bench.clocks(20e-9).splitlines()
    assert ph1 == "vph1 ph1s 0 pulse(0 {vdd} 4.925e-09 100p 100p 9.95e-09 2e-08)"
    assert ph2 == "vph2 ph2s 0 pulse({vdd} 0 4.975e-09 100p 100p 9.85e-09 2e-08)"
    ph1, ph2 = bench.clocks(1 / 51.3e6).splitlines()
    period = 1 / 51.3e6
    assert float(ph1.split()[5]) == pytest.approx(period / 4 - 75e-12, rel=1e-6)
    assert float(ph2.split()[5]) == pytest.approx(period / 4 - 25e-12, rel=1e-6)
