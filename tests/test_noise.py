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


def clocked_output(switched, offset=2e-3, step_at=1.5e-6, stop=2.7e-6):
    # uneven time step and the clock's ripple, as ngspice gives; the output moves by switched x 1 mV at the step
    u = np.linspace(0, 1, 20001)
    t = stop * (u + 0.01 * np.sin(2 * np.pi * 5 * u) / (2 * np.pi * 5))
    ripple = 5e-3 * np.sin(2 * np.pi * F * t) + 2e-3 * np.sin(4 * np.pi * F * t)
    vd = offset + np.where(t < step_at, 0.0, 1e-3) * switched + ripple
    return t, vd


def test_g_lf_is_one_plus_the_switched_part_on_either_input():
    # a 1 mV step beside the mixer that moves the output 12 mV: G_lf = 13, whichever tia input it is on
    t, vd = clocked_output(12.0)
    assert noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3, 1) == pytest.approx(13.0, rel=2e-3)
    t, vd = clocked_output(-12.0)
    assert noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3, -1) == pytest.approx(13.0, rel=2e-3)


def test_g_lf_of_the_wrong_sign_or_windows_swapped_fails():
    t, vd = clocked_output(-12.0)
    with pytest.raises(MeasurementError, match="G_lf"):
        noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3, 1)
    t, vd = clocked_output(12.0)
    with pytest.raises(MeasurementError, match="G_lf"):
        noise.g_lf(t, vd, (2.4e-6, 2.7e-6), (1.2e-6, 1.5e-6), 1e-3, 1)
    with pytest.raises(ValueError):
        noise.g_lf(t, vd, (1.2e-6, 1.5e-6), (2.4e-6, 2.7e-6), 1e-3, 2)


def test_resolution_in_picohenry():
    # 36 uV rms at 36 mV/nH is 1 pH
    assert noise.resolution_ph((36e-6) ** 2, 0.036) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        noise.resolution_ph(1e-12, -0.036)


def test_case_resolution_adds_the_reference_by_d_out_squared():
    # 36 uV rms in each channel, Vo,ref 0.36 V, slope 0.1 per nH: 36 mV/nH, so 1 pH at D_out = 0, sqrt(2) at 1
    noise_power = (36e-6) ** 2
    assert noise.case_resolution_ph(noise_power, noise_power, 0.0, 0.36, 0.1) == pytest.approx(1.0)
    assert noise.case_resolution_ph(noise_power, noise_power, 1.0, 0.36, 0.1) == pytest.approx(math.sqrt(2))
    assert noise.case_resolution_ph(noise_power, 4 * noise_power, 0.5, -0.36, 0.1) == pytest.approx(math.sqrt(2))
    assert noise.case_resolution_ph(noise_power, 0.0, 1.0, 0.18, 0.1) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="no reference"):
        noise.case_resolution_ph(noise_power, noise_power, 0.0, 1e-4, 0.1)


def test_slope_of_d_out_between_the_cases():
    assert noise.ratio_slope(0.0035, 1.0135, 10.0) == pytest.approx(0.101)
    with pytest.raises(MeasurementError, match="no transfer"):
        noise.ratio_slope(1.0135, 0.0035, 10.0)


def test_amplitude_noise_through_the_ratio():
    # D_out moves 0.01 per ln A; 10 ppm of amplitude noise at 0.1 per nH is 1e-3 pH
    low, high = 0.5, 0.5 + 0.01 * math.log(1.04)
    assert noise.amplitude_sensitivity(low, high, 1.04) == pytest.approx(0.01, rel=1e-9)
    assert noise.amplitude_sensitivity(high, low, 1.04) == pytest.approx(-0.01, rel=1e-9)
    assert noise.amplitude_noise_ph(-0.01, 10e-6, 0.1) == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(ValueError):
        noise.amplitude_sensitivity(low, high, 1.0)


def test_amplitude_noise_enters_above_a_tenth():
    assert noise.with_amplitude_noise(1.0, 0.05) == (1.0, False)
    total, entered = noise.with_amplitude_noise(1.0, 0.2)
    assert entered and total == pytest.approx(math.sqrt(1.04))
    assert noise.with_amplitude_noise(0.05, 1.0)[1]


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


def test_kinds_from_the_partial_names():
    for part, kind in (("flicker", "1/f"), ("flicker#2", "1/f"), ("body 1/f noise", "1/f"), ("1overf", "1/f"),
                       ("idid", "thermal"), ("ididedge", "thermal"), ("igig", "thermal"), ("rdrain", "thermal"),
                       ("body thermal noise", "thermal"), ("end 1 resistance thermal noise", "thermal"),
                       ("thermal", "thermal"), ("ibd", "shot"), ("igs", "shot"), ("end 2 parasitic shot noise", "shot"),
                       ("popcorn", "popcorn")):
        assert noise.source_kind(part) == kind, part


def test_device_paths():
    assert noise.device_path("onoise_n.xsen.x3.x1.xm1.nsg13_lv_pmos") == "xsen.x3.x1.xm1.nsg13_lv_pmos"
    assert noise.device_path("onoise_r.xsen.xcin1.r1") == "xsen.xcin1.r1"
    assert noise.device_path("onoise_rsen") == "rsen"
    assert noise.under("xsen.x3.x1.xm1.nsg13_lv_pmos", ["xsen.x3"])
    assert not noise.under("xsen.x30.xm1", ["xsen.x3"])
    assert noise.under("rbs", ["rbs"])


OTA = "onoise_n.xsen.x3.x1.xm1.nsg13_lv_pmos"
RF = "onoise_n.xsen.x3.xr1.nr1"
SWITCH = "onoise_n.xsen.x1.xms3.nsg13_lv_nmos"
AFTER = ["xsen.x3", "rbs"]
OTA_PATHS = ["xsen.x3.x1"]


def noise_columns(frequency, ota, rf, switch):
    """A .noise output of three devices: the OTA's input device (1/f and thermal), R_f (thermal) and a trim switch
    at the summing node (1/f); densities in V/rtHz, each device's 1/f and thermal parts equal."""
    columns = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency)}
    for name, density, partials in ((OTA, ota, ("_flicker", "_idid")), (RF, rf, ("_body thermal noise",)),
                                    (SWITCH, switch, ("_flicker",))):
        columns[name] = density
        for partial in partials:
            columns[name + partial] = density / math.sqrt(len(partials))
    columns["onoise_spectrum"] = np.sqrt(ota ** 2 + rf ** 2 + switch ** 2)
    return columns


def held_runs(ota=3e-8, rf=4e-8, switch=5e-8, isw_ota=0.0, isw_rf=0.0, isw_switch=0.0, f_exc=F):
    f = np.logspace(1, math.log10(3e3), 41)
    fh = np.arange(1, 40) * f_exc
    baseband = (f, noise_columns(f, *(np.full_like(f, x) for x in (ota, rf, switch))))
    mixer = (fh, noise_columns(fh, *(np.full_like(fh, x) for x in (isw_ota, isw_rf, isw_switch))))
    return baseband, mixer


def by_kind(found):
    return {(source["path"].split(".")[-2], source["kind"]): source for source in found}


def test_a_source_before_the_mixer_does_not_reach_baseband():
    # the trim switch's 5e-8 V/rtHz at baseband is chopped away; it has no current into the mixer here
    baseband, mixer = held_runs()
    found = by_kind(noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS))
    switch = found["xms3", "1/f"]
    assert switch["where"] == "before"
    assert switch["power"] == 0.0 and switch["held"] == 0.0
    assert found["xr1", "thermal"]["power"] == pytest.approx(16e-16 * 1990, rel=1e-9)


def test_a_source_after_the_mixer_reaches_baseband_and_the_ota_is_raised_to_g_lf():
    baseband, mixer = held_runs()
    found = by_kind(noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS))
    flicker = found["xm1", "1/f"]
    assert flicker["where"] == "after"
    assert flicker["held"] == pytest.approx(4.5e-16 * 1990, rel=1e-9)
    assert flicker["extra"] == pytest.approx(168 * 4.5e-16 * 1990, rel=1e-9)
    assert flicker["power"] == pytest.approx(169 * 4.5e-16 * 1990, rel=1e-9)
    rf = found["xr1", "thermal"]
    assert rf["extra"] == 0.0 and rf["power"] == pytest.approx(16e-16 * 1990, rel=1e-9)
    total = noise.parts(list(found.values()))
    assert total["power"] == pytest.approx((169 * 9e-16 + 16e-16) * 1990, rel=1e-9)


def test_a_source_before_the_mixer_reaches_the_output_through_the_folded_current():
    # 2 pA/rtHz into the mixer at every harmonic folds to 2 pA/rtHz at baseband, 120 nV/rtHz through 60 kohm
    baseband, mixer = held_runs(isw_switch=2e-12)
    found = by_kind(noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS))
    switch = found["xms3", "1/f"]
    assert switch["held"] == 0.0
    assert switch["folded"] == pytest.approx((60e3 * 2e-12) ** 2 * 1990, rel=1e-9)
    # the phases' transimpedances weigh their own folded currents
    found = by_kind(noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3, 0.0001], F, 39, 13.0, AFTER,
                                          OTA_PATHS))
    assert found["xms3", "1/f"]["folded"] == pytest.approx((60e3 * 2e-12) ** 2 * 1990 / 2, rel=1e-6)


def test_a_missing_device_vector_fails():
    baseband, mixer = held_runs()
    del mixer[1][SWITCH], mixer[1][SWITCH + "_flicker"]
    with pytest.raises(MeasurementError, match="missing"):
        noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS)
    baseband, mixer = held_runs()
    del baseband[1][OTA + "_idid"]
    with pytest.raises(MeasurementError, match="partial"):
        noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS)
    baseband, mixer = held_runs()
    del baseband[1]["onoise_spectrum"]
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS)
    baseband, mixer = held_runs()
    with pytest.raises(MeasurementError, match="no noisy device"):
        noise.channel_sources([baseband] * 2, [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, ["xsen.x3.x2"])
    other = held_runs()[0]
    del other[1][RF], other[1][RF + "_body thermal noise"]
    other[1]["onoise_spectrum"] = np.sqrt(other[1][OTA] ** 2 + other[1][SWITCH] ** 2)
    with pytest.raises(MeasurementError, match="missing"):
        noise.channel_sources([baseband, other], [mixer] * 2, [60e3] * 2, F, 39, 13.0, AFTER, OTA_PATHS)


def test_ranking_in_either_order():
    sources = [{"path": "a", "kind": "1/f", "power": 3.0}, {"path": "b", "kind": "thermal", "power": 1.0},
               {"path": "c", "kind": "shot", "power": 2.0}]
    assert [s["path"] for s in noise.rank(sources, 2)] == ["a", "c"]
    assert [s["path"] for s in noise.rank(sources[::-1], 2)] == ["a", "c"]
    assert [s["path"] for s in noise.rank(sources[::-1], 5)] == ["a", "c", "b"]
    with pytest.raises(MeasurementError):
        noise.rank(sources + [{"path": "d", "kind": "1/f", "power": float("nan")}])


def test_band_power_with_a_zero_density():
    f = np.logspace(1, math.log10(3e3), 41)
    assert noise.band_power(f, np.zeros_like(f)) == 0.0
    assert noise.band_power(f, 1e-12 / f) == pytest.approx(1e-12 * math.log(200), rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.band_power(f, -np.ones_like(f))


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


def channel_folder(folder, zt=60e3, f_exc=F):
    baseband, mixer = held_runs(isw_rf=1e-12, f_exc=f_exc)
    write_named(folder / "sen_bb.txt", baseband[0], baseband[1])
    for phase in (1, 2):
        write_named(folder / f"sen_isw_{phase}.txt", mixer[0], mixer[1])
        with open(folder / f"sen_zt_{phase}.txt", "w") as handle:
            for fz in (10, 31.6, 100):
                handle.write(f"{fz:.9e} {zt:.9e}\n")


def test_bench_reads_a_channel_from_its_files(tmp_path):
    bench = load_bench()
    channel_folder(tmp_path)
    found = bench.channel_noise(str(tmp_path), "sen", F, 13.0, AFTER, OTA_PATHS)
    band = 1990.0
    assert found["held"] == pytest.approx((9e-16 + 16e-16) * band, rel=1e-6)
    assert found["extra"] == pytest.approx(168 * 9e-16 * band, rel=1e-6)
    assert found["folded"] == pytest.approx((60e3 * 1e-12) ** 2 * band, rel=1e-6)
    assert found["power"] == pytest.approx(found["held"] + found["extra"] + found["folded"], rel=1e-12)
    assert found["zt"] == pytest.approx(60e3)


def test_bench_fails_on_a_missing_phase_or_another_frequency(tmp_path):
    bench = load_bench()
    channel_folder(tmp_path, f_exc=51.3e6)
    with pytest.raises(MeasurementError, match="no noise point"):
        bench.channel_noise(str(tmp_path), "sen", F, 13.0, AFTER, OTA_PATHS)
    os.remove(tmp_path / "sen_isw_2.txt")
    with pytest.raises(MeasurementError, match="no simulation output"):
        bench.channel_noise(str(tmp_path), "sen", 51.3e6, 13.0, AFTER, OTA_PATHS)
    channel_folder(tmp_path, f_exc=51.3e6)
    os.remove(tmp_path / "sen_bb.txt")
    with pytest.raises(MeasurementError, match="no simulation output"):
        bench.channel_noise(str(tmp_path), "sen", 51.3e6, 13.0, AFTER, OTA_PATHS)


def test_sweep_frequency_on_a_grid_that_six_digits_keep():
    bench = load_bench()
    f = bench.sweep_frequency(51.1634567e6)
    assert f == pytest.approx(51.16e6)
    assert float(f"{39 * f:.5e}") == pytest.approx(39 * f, rel=1e-12)


def test_bench_without_its_netlist_fails_and_prints_no_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, "benches/noise.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert read_figures(run.stdout) == {}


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


def test_each_node_and_the_drive_that_repeats_them():
    # LSEN 1.1 times LREF and 0.1 rad ahead of its anti-phase, as at full scale
    t = uneven_time()
    phase = 2 * np.pi * 51.3e6 * t + 0.3
    vref = 0.88 - 0.28 * np.sin(phase) + 3e-3 * np.cos(2 * phase)
    vsen = 0.88 + 0.308 * np.sin(phase + 0.1) + 3e-3 * np.cos(2 * phase)
    state = noise.tank_state(t, vsen, vref)
    assert state["amp_sen"] == pytest.approx(0.308, rel=1e-3)
    assert state["amp_ref"] == pytest.approx(0.28, rel=1e-3)
    coils = noise.drive(state)
    assert coils["aref"] == pytest.approx(0.28, rel=1e-3)
    assert coils["asi"] == pytest.approx(0.308 * math.cos(0.1), rel=1e-3)
    assert coils["asq"] == pytest.approx(0.308 * math.sin(0.1), rel=1e-2)
    assert coils["cm"] == pytest.approx(0.88, abs=2e-4)
    behind = noise.drive(noise.tank_state(t, 0.88 + 0.308 * np.sin(phase - 0.1), vref))
    assert behind["asq"] == pytest.approx(-0.308 * math.sin(0.1), rel=1e-2)


def tank_columns(t, dl_nh=10.0, vo_ref=0.29, tau=0.0):
    vsen, vref = tank(t, 0.28)
    settling = 1 - np.exp(-(t - t[0]) / tau) if tau else np.ones_like(t)
    return {"lsen": vsen, "lref": vref, "vosp": 0.35 + 0.15 * vo_ref * settling, "vosn": 0.35 - 0.15 * vo_ref
            * settling, "vorp": 0.35 + vo_ref / 2 * settling, "vorn": 0.35 - vo_ref / 2 * settling,
            "tail": np.full_like(t, 0.33), "dl_nh": np.full_like(t, dl_nh)}


def test_bench_case_state_from_a_whole_circuit_run():
    bench = load_bench()
    t = uneven_time(2.4e-6, 3.6e-6, 40001)
    state = bench.case_state(t, tank_columns(t), 10.0)
    assert state["vo_ref"] == pytest.approx(0.29, rel=1e-9)
    assert state["dout"] == pytest.approx(0.3, rel=1e-9)
    assert state["amp_sen"] == pytest.approx(0.28, rel=2e-3)
    with pytest.raises(MeasurementError, match="took dL"):
        bench.case_state(t, tank_columns(t), 0.0)
    with pytest.raises(MeasurementError, match="not settled"):
        bench.case_state(t, tank_columns(t, tau=0.4e-6), 10.0)


def test_bench_clocked_figures_with_known_gains_and_sensitivity():
    # G_lf 13 (sensor, +1) and 11 (reference, -1); D_out 1 at the drive and 1 + 0.02 ln 1.04 at 1.04 times it
    bench = load_bench()
    times = bench.clocked_times(F)
    t1, t2, t3, _ = times
    t = np.linspace(0, t3 + 2e-9, 40001)
    ripple = 4e-3 * np.sin(4 * np.pi * F * t)
    stepped = np.where((t >= t1) & (t < t2), 1e-3, 0.0)
    scale = np.where(t >= t2, 1.04, 1.0)
    vr = 0.29 * scale - 10.0 * stepped + ripple
    vs = 0.29 * scale * np.where(t >= t2, 1 + 0.02 * math.log(1.04), 1.0) + 12.0 * stepped + ripple
    found = bench.clocked_figures(t, vs, vr, times, {"sen": 1, "ref": -1})
    assert found["g_lf"]["sen"] == pytest.approx(13.0, rel=1e-3)
    assert found["g_lf"]["ref"] == pytest.approx(11.0, rel=1e-3)
    assert found["dout"] == pytest.approx(1.0, rel=1e-4)
    assert found["sensitivity"] == pytest.approx(0.02, rel=2e-2)
    with pytest.raises(MeasurementError, match="G_lf"):
        bench.clocked_figures(t, vs, vr, times, {"sen": 1, "ref": 1})


def test_bench_tail_figures_and_a_missing_one(tmp_path):
    bench = load_bench()
    f = np.logspace(1, math.log10(3e3), 41)
    write_named(tmp_path / "tail.txt", f, {"frequency": f, "onoise_spectrum": np.full_like(f, 1e-12)})
    log = "itail_dc = 5.6e-04\niref_dc = 1e-05\nvtail = 3.3e-01\nvds_margin = 1.2e-01\n"
    found = bench.tail_figures(log, str(tmp_path / "tail.txt"))
    assert found["relative"] == pytest.approx(1e-12 * math.sqrt(1990) / 5.6e-4, rel=1e-9)
    with pytest.raises(MeasurementError, match="vds_margin"):
        bench.tail_figures("itail_dc = 5.6e-04\niref_dc = 1e-05\nvtail = 3.3e-01\n", str(tmp_path / "tail.txt"))
    with pytest.raises(MeasurementError, match="off"):
        bench.tail_figures("itail_dc = 0\niref_dc = 1e-05\nvtail = 3.3e-01\nvds_margin = 0.1\n",
                           str(tmp_path / "tail.txt"))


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


TIA_PORTS = ["VDD", "VSS", "INP", "INN", "OAP", "OAN", "OUTP", "OUTN", "VCM", "IB"]


def test_channel_without_its_mixer():
    lines, sign = noise.split_channel(schematic_lines(), "sens_channel_split", TIA_PORTS)
    assert lines[0].split()[-4:] == ["IB", "S", "INN", "INP"]
    assert lines[0].split()[1] == "sens_channel_split"
    assert not any(line.split()[-1] == "mixer" for line in lines[1:])
    assert len(lines) == len(schematic_lines()) - 1
    assert sign == 1
    straight = [line.replace("x2 S INN INP", "x2 S INP INN") for line in schematic_lines()]
    assert noise.split_channel(straight, "ref", TIA_PORTS)[1] == -1


def test_channel_without_its_mixer_refuses_what_the_decks_cannot_wire():
    lines = schematic_lines()
    with pytest.raises(MeasurementError, match="mixers"):
        noise.split_channel([line for line in lines if "mixer" not in line], "x", TIA_PORTS)
    with pytest.raises(MeasurementError, match="PH1"):
        noise.split_channel([line.replace("INP PH1 PH2", "INP PH2 PH1") for line in lines], "x", TIA_PORTS)
    with pytest.raises(MeasurementError, match="INP and INN"):
        noise.split_channel([line.replace("x2 S INN INP", "x2 S INN INQ") for line in lines], "x", TIA_PORTS)


def test_what_lies_after_the_mixer():
    lines = schematic_lines()[:-1] + ["Xcw_inp INP VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1", "cpex1 s vss 1f", ".ends"]
    split, _ = noise.split_channel(lines, "sens_channel_split", TIA_PORTS)
    after = noise.after_mixer(split, "xsen")
    assert after == ["xsen.x3", "xsen.xcw_inp"]
    tia = noise.subcircuits(".subckt tia VDD VSS INP INN OAP OAN OUTP OUTN VCM IB\n"
                            "x1 VDD VSS INP INN OAP OAN VCM IB PD NR ota_core\n"
                            "x2 VDD VSS OUTP OUTN VCM IB PD NR ota_cmfb\nXR1 INP OUTN VSS rppd w=0.5e-6 l=116.5e-6\n"
                            ".ends\n")["tia"]
    assert noise.ota_paths("xsen.x3", tia) == ["xsen.x3.x1", "xsen.x3.x2"]
    with pytest.raises(MeasurementError, match="ota_cmfb"):
        noise.ota_paths("xsen.x3", [line for line in tia if "ota_cmfb" not in line])
