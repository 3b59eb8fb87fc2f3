import cmath
import math

import numpy as np
import pytest

from rovant import model
from rovant.ngspice import MeasurementError

F = 50e6
W = 2 * math.pi * F


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def test_phasor_amplitude_and_phase_on_uneven_steps():
    t = uneven_time(1e-6, 20000)
    v = 0.45 + 0.3 * np.cos(W * t + 0.7) + 0.05 * np.cos(3 * W * t)
    p = model.phasor(t, v, F, 0.2e-6, 1e-6)
    assert abs(p) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(p.imag, p.real) == pytest.approx(0.7, abs=2e-3)


def test_phasor_of_sine_lags_cosine_by_a_quarter():
    t = np.linspace(0, 1e-6, 20001)
    p = model.phasor(t, np.sin(W * t), F, 0, 1e-6)
    assert p.real == pytest.approx(0, abs=1e-3)
    assert p.imag == pytest.approx(-1, rel=1e-3)


def test_phasor_window_outside_run_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        model.phasor(t, np.sin(W * t), F, 0.5e-6, 2e-6)
    with pytest.raises(MeasurementError):
        model.phasor(t, np.sin(W * t), F, 0.99e-6, 1e-6)


def test_rho_bits_recovers_weights():
    weights = [0.08 + 1e-4j, 0.04, 0.0201, 0.01, 0.005 - 2e-5j, 0.0025]
    codes = np.arange(64)
    rho = np.array([0.92 + 3e-4j + sum(w * ((c >> (5 - k)) & 1) for k, w in enumerate(weights)) for c in codes])
    base, bits, miss = model.rho_bits(rho)
    assert base == pytest.approx(0.92 + 3e-4j, abs=1e-12)
    assert bits[0] == pytest.approx(0.08 + 1e-4j, abs=1e-12)
    assert bits[5] == pytest.approx(0.0025, abs=1e-12)
    assert miss < 1e-12


def test_rho_bits_wrong_length_fails():
    with pytest.raises(MeasurementError):
        model.rho_bits(np.ones(63))
    with pytest.raises(MeasurementError):
        model.rho_bits(np.full(64, np.nan))


def test_demodulated_sign_and_quadrature():
    clock = 2.0 * np.exp(0.3j)
    current = 1e-5 * np.exp(0.3j)
    assert model.demodulated(current, clock) == pytest.approx(2 / math.pi * 1e-5)
    assert model.demodulated(current * 1j, clock) == pytest.approx(0, abs=1e-18)
    assert model.demodulated(-current, clock) == pytest.approx(-2 / math.pi * 1e-5)
    with pytest.raises(MeasurementError):
        model.demodulated(current, 0)


def synthetic_runs(g, vlim, offset, rf=60e3, k2=0.0):
    # U = jw C V: an imaginary drive is in phase with the demodulation, a real one in quadrature
    drives = [0.1j, -0.1j, 0.05j, -0.05j, 0.1, -0.05]
    runs = []
    for d in drives:
        u = 1j * W * 1e-12 * 0.3 * d
        x = -2 / math.pi * rf * (u * g).real
        runs.append((u, vlim * math.tanh(x / vlim) + k2 * x * x + offset))
    return runs


def test_fit_sensor_recovers_gain_compression_and_offset():
    g = 1.02 * np.exp(-0.05j)
    fitted, vlim, offset, k2, residual = model.fit_sensor(synthetic_runs(g, 1.5, 2e-3), 60e3)
    assert fitted.real == pytest.approx(g.real, rel=2e-3)
    assert fitted.imag == pytest.approx(g.imag, rel=2e-2)
    assert vlim == pytest.approx(1.5, rel=0.05)
    assert offset == pytest.approx(2e-3, abs=2e-5)
    assert k2 == pytest.approx(0.0, abs=1e-4)


def test_fit_sensor_recovers_the_even_order_term_of_either_sign():
    for k2 in (-4e-3, 4e-3):
        g, vlim, offset, fitted, _ = model.fit_sensor(synthetic_runs(0.8, 8.0, 1e-3, k2=k2), 60e3)
        assert fitted == pytest.approx(k2, rel=0.02)
        assert offset == pytest.approx(1e-3, abs=1e-6)
        assert g.real == pytest.approx(0.8, rel=1e-4)


def test_fit_sensor_linear_gives_no_compression():
    _, vlim, _, _, _ = model.fit_sensor(synthetic_runs(1.0, 1e6, 0.0), 60e3)
    assert vlim == model.VLIM_LINEAR


def test_fit_sensor_needs_five_runs():
    with pytest.raises(MeasurementError):
        model.fit_sensor(synthetic_runs(1.0, 2.0, 0.0)[:4], 60e3)


def test_fit_sensor_needs_both_signs_to_see_the_even_order_term():
    runs = [run for run in synthetic_runs(1.0, 2.0, 0.0) if run[0].real > 0 or run[0].imag > 0]
    runs.append((runs[0][0] * 0.7, runs[0][1] * 0.7))
    with pytest.raises(MeasurementError):
        model.fit_sensor(runs, 60e3)


def test_expand_inverts_the_even_order_term():
    x = 0.23
    for k2 in (-4e-3, 4e-3):
        y = 5.0 * math.tanh(x / 5.0) + k2 * x * x
        assert model.expand(y, 5.0, k2) == pytest.approx(x, rel=1e-12)
        assert model.expand(-y + 2 * k2 * x * x, 5.0, k2) == pytest.approx(-x, rel=1e-12)


def test_code_polynomial_both_orders():
    a, b = model.code_polynomial(0.99, 1.01)
    assert a == pytest.approx(0.02 / 48)
    assert b == pytest.approx(0.0, abs=1e-15)
    a, b = model.code_polynomial(1.01, 0.99)
    assert a == pytest.approx(-0.02 / 48)
    a, b = model.code_polynomial(1.01, 1.01)
    assert b == pytest.approx(0.01 / 24 ** 2)


def test_inl_of_a_quadratic_in_either_order():
    dl = np.linspace(-10, 10, 41)
    dout = dl / 10 + 0.002 * (dl / 10) ** 2
    assert model.inl_pct(dl, dout) == pytest.approx(0.2, rel=1e-6)
    assert model.inl_pct(dl[::-1], dout[::-1]) == pytest.approx(0.2, rel=1e-6)
    assert model.inl_pct(dl, dl / 10) == pytest.approx(0.0, abs=1e-12)


def test_inl_of_three_points_is_the_centre_against_the_ends():
    assert model.inl_pct([-10, 0, 10], [-1.00715, 0.00344, 1.00382]) == pytest.approx(0.5105, abs=1e-6)
    assert model.inl_pct([10, -10, 0], [1.00382, -1.00715, 0.00344]) == pytest.approx(0.5105, abs=1e-6)
    assert model.inl_pct([-10, 0, 10], [-1.0, -0.004, 1.0]) == pytest.approx(0.4, abs=1e-9)


def test_inl_garbled_input_fails():
    with pytest.raises(MeasurementError):
        model.inl_pct([1, 2, 3], [1, 2])
    with pytest.raises(MeasurementError):
        model.inl_pct([1, 2, 3], [1, np.nan, 3])


def test_agreement_sign_and_scale():
    assert model.agreement_pct(0.51, 0.50) == pytest.approx(2.0)
    assert model.agreement_pct(0.50, 0.51) == pytest.approx(-1.9607843, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.agreement_pct(0.5, 0.0)


def test_expand_inverts_tanh_and_refuses_past_the_limit():
    assert model.expand(0.8 * math.tanh(0.3 / 0.8), 0.8) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        model.expand(0.9, 0.8)


def test_model_deck_sets_code_bits_and_every_parameter():
    text = model.deck({"vdd": 1.08, "amp": 0.57, "vos_sen": -2e-3}, [-10, 0, 10], code=41, lmis_nh=-6)
    assert "vt5 t5 0 1.08" in text and "vt4 t4 0 0.0" in text and "vt3 t3 0 1.08" in text
    assert "vt0 t0 0 1.08" in text and "vt1 t1 0 0.0" in text
    assert "vlmis lmis 0 -6" in text
    assert "amp=0.57" in text and "vos_sen=-0.002" in text
    assert "alter vdl dc = -10" in text and "alter vdl dc = 10" in text


def test_model_points_read_in_order_and_refuse_a_short_log():
    log = "noise\nmodel -10 -0.35 0.36\nmodel 0 1e-3 0.36\nmodel 10 0.37 0.36\n"
    dl, vs, vr = model.points(log, 3)
    assert list(dl) == [-10, 0, 10]
    assert vs[0] == pytest.approx(-0.35) and vs[2] == pytest.approx(0.37)
    with pytest.raises(MeasurementError):
        model.points(log, 4)
    with pytest.raises(MeasurementError):
        model.points("model 1 x 2\n", 1)


def test_rho_table_in_code_order_and_refuses_a_gap():
    lines = [f"rho {code} {0.92 + 0.0025 * code} {1e-4 * code}" for code in range(63, -1, -1)]
    rho = model.rho_table("\n".join(lines))
    assert rho[0] == pytest.approx(0.92) and rho[63] == pytest.approx(0.92 + 0.0025 * 63 + 63e-4j)
    with pytest.raises(MeasurementError):
        model.rho_table("\n".join(lines[1:]))
    with pytest.raises(MeasurementError):
        model.rho_table("\n".join(lines[:-1] + ["rho 0 0.92 nan-ish"]))


def test_defaults_read_from_the_source(tmp_path):
    source = tmp_path / "m.va"
    source.write_text("module m;\n  parameter real gs_re = 0.795 from (0:inf);\n  parameter real theta = -0.08;\n")
    assert model.defaults(str(source)) == {"gs_re": 0.795, "theta": -0.08}
    (tmp_path / "bad.va").write_text("  parameter real gs_re = 0.7x5;\n")
    with pytest.raises(MeasurementError):
        model.defaults(str(tmp_path / "bad.va"))
    with pytest.raises(MeasurementError):
        model.defaults(str(tmp_path / "missing.va"))


def model_tank(y, w, lsen, lref, rcoil=1.571, cses=1.5e-12, cser=1.52e-12, i0=1e-3):
    # the model's tank equations, solved for one common-mode load
    ps = model.coil(w, lsen, rcoil, cses)
    pr = model.coil(w, lref, rcoil, cser)
    cm = i0 * (ps - pr) / (2 + y * (ps + pr))
    return ps * (i0 - y * cm), -pr * (i0 + y * cm)


def test_coil_with_its_node_capacitance():
    z = model.coil(W, 100e-9, 1.571, 0.0)
    assert z == pytest.approx(1.571 + 1j * W * 100e-9)
    resonant = 1 / (W * W * 100e-9)
    assert abs(model.coil(W, 100e-9, 0.01, resonant)) == pytest.approx((W * 100e-9) ** 2 / 0.01, rel=1e-3)


def test_common_mode_load_recovers_the_load_at_either_end():
    y = 1.8e-3 - 2.5e-4j
    for lsen in (90e-9, 110e-9):
        vsen, vref = model_tank(y, W, lsen, 100e-9)
        assert model.common_mode_load(vsen / vref, W, lsen, 100e-9, 1.571, 1.5e-12, 1.52e-12) == pytest.approx(y)
    vsen, vref = model_tank(0.0, W, 110e-9, 100e-9)
    assert model.common_mode_load(vsen / vref, W, 110e-9, 100e-9, 1.571, 1.5e-12, 1.52e-12) == pytest.approx(0, abs=1e-12)


def test_common_mode_load_refuses_equal_coils():
    vsen, vref = model_tank(1e-3, W, 100e-9, 100e-9, cses=1.52e-12)
    with pytest.raises(MeasurementError):
        model.common_mode_load(vsen / vref, W, 100e-9, 100e-9, 1.571, 1.52e-12, 1.52e-12)


def test_quadratic_through_three_points():
    assert model.quadratic(1.0 - 2.0 + 0.5, 1.0, 1.0 + 2.0 + 0.5) == pytest.approx((1.0, 2.0, 0.5))
    assert model.quadratic(3.0, 1.0, -1.0) == pytest.approx((1.0, -2.0, 0.0))
    with pytest.raises(MeasurementError):
        model.quadratic(1.0, float("nan"), 2.0)


def test_square_phasor_places_the_edges_and_the_harmonics():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 3001), np.random.default_rng(1).uniform(0, 1e-6, 2000)]))
    v = np.cos(W * t + 0.3)
    for h in (1, 3, 5):
        p = model.square_phasor(t, v, F, 0.2e-6, 1e-6, h)
        assert abs(p) == pytest.approx(4 / math.pi / h, rel=1e-6)
        expected = 0.3 * h + (math.pi if h % 4 == 3 else 0.0)
        assert cmath.exp(1j * (cmath.phase(p) - expected)) == pytest.approx(1, abs=1e-4)
    assert abs(model.square_phasor(t, v, F, 0.2e-6, 1e-6, 2)) < 1e-5
    # a longer high half gives even harmonics
    assert abs(model.square_phasor(t, v + 0.05, F, 0.2e-6, 1e-6, 2)) > 1e-2


def test_square_phasor_refuses_a_clock_that_stops():
    t = np.linspace(0, 1e-6, 2001)
    v = np.where(t < 0.5e-6, np.cos(W * t), 1.0)
    with pytest.raises(MeasurementError):
        model.square_phasor(t, v, F, 0.2e-6, 1e-6)


def test_tank_harmonics_refer_to_the_reference_coil_and_read_the_lag():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 20001), np.random.default_rng(2).uniform(0, 1e-6, 3000)]))
    phase = 0.4
    vref = 0.45 - 0.3 * np.sin(W * t + phase) + 0.002 * np.sin(3 * (W * t + phase))
    vsen = 0.45 + 0.33 * np.sin(W * t + phase) + 0.001 * np.cos(3 * (W * t + phase))
    lag = 0.05
    # the comparator switches on the current jw C V_LREF, here lagging it by lag
    clock = -np.cos(W * t + phase - lag)
    found = model.tank_harmonics(t, vsen, vref, clock, F, 0.2e-6, 1e-6, harmonics=3)
    assert found["vref"][1] == pytest.approx(0.3, rel=1e-3)
    assert found["vsen"][1] == pytest.approx(-0.33, rel=1e-3)
    assert found["vref"][3] == pytest.approx(0.002, abs=2e-5)
    assert abs(found["vsen"][3]) == pytest.approx(0.001, rel=2e-2)
    assert found["lag"] == pytest.approx(lag, abs=1e-3)


def test_harmonic_outputs_of_one_third_harmonic():
    # the sensor node gets a third harmonic through C_in from LSEN alone, in phase with the clock's third
    clock = [0j, 1.0, 0j, -1 / 3, 0j, 1 / 5, 0j, -1 / 7, 0j, 1 / 9]
    tank = {"clock": [c * 4 / math.pi for c in clock], "vsen": [0j] * 10, "vref": [0j] * 10}
    tank["vsen"][3] = -1j * 1e-3
    ones = {h: 1.0 for h in range(1, 10)}
    sen, through_ref, ref = model.harmonic_outputs(tank, W, 1.0, 1.0, ones, ones, 1e-12, 0.3e-12, 60e3, 20e3)
    expected = -60e3 * 0.5 * (3 * W * 1e-12 * 1e-3 * (-4 / (3 * math.pi)))
    assert sen == pytest.approx(expected, rel=1e-9)
    assert through_ref == 0 and ref == 0
    # a share of a half at the third halves it; the sign follows the clock's harmonic
    half = {**ones, 3: 0.5}
    assert model.harmonic_outputs(tank, W, 1.0, 1.0, half, ones, 1e-12, 0.3e-12, 60e3, 20e3)[0] == pytest.approx(expected / 2)
    tank["clock"][3] *= -1
    assert model.harmonic_outputs(tank, W, 1.0, 1.0, ones, ones, 1e-12, 0.3e-12, 60e3, 20e3)[0] == pytest.approx(-expected)


def test_share_table_in_harmonic_order_and_refuses_a_gap():
    lines = []
    for h in range(9, 0, -1):
        # open V_S of 0.2 and 0.1, held V_S of 0.2 (1 - s_h) and 0.1 (1 - r_h) with s_h = 0.8 / h, r_h = 0.7 / h
        s, r = 0.8 / h, 0.7 / h
        lines.append(f"share {h} 0.2 0 {0.2 * (1 - s)} 0 0.1 0 {0.1 * (1 - r)} 0")
    sen, ref = model.share_table("\n".join(lines))
    assert sen[1] == pytest.approx(1.0)
    assert sen[3] == pytest.approx(1 / 3)
    assert ref[5] == pytest.approx(1 / 5)
    with pytest.raises(MeasurementError):
        model.share_table("\n".join(lines[1:]))
    with pytest.raises(MeasurementError):
        model.share_table("\n".join(lines[:-1] + ["share 1 0.2 0 0.x 0 0.1 0 0.03 0"]))


def test_fit_sensor_needs_a_quadrature_run():
    runs = [run for run in synthetic_runs(1.0, 2.0, 0.0) if run[0].real == 0]
    runs += [(runs[0][0] * 2, runs[0][1] * 2), (runs[0][0] * 3, runs[0][1] * 3)]
    with pytest.raises(MeasurementError):
        model.fit_sensor(runs, 60e3)


def test_cut_transient_ends_the_one_run_early_and_keeps_its_other_fields():
    body = "vdd vdd 0 1.2\n.control\nsave v(a)\ntran 0.1n 14.5u 3.9u 0.2n uic\nwrdata a.txt v(a)\n.endc\n"
    cut = model.cut_transient(body, 10.5e-6)
    assert "tran 0.1n 1.05e-05 3.9u 0.2n uic\n" in cut
    assert cut.replace("1.05e-05", "14.5u") == body
    assert "tran 0.1n 5.25e-06 " in model.cut_transient(body, 5.25e-6)


def test_cut_transient_refuses_a_longer_run_and_a_deck_without_one_transient():
    body = "tran 0.1n 14.5u 3.9u 0.2n uic\n"
    with pytest.raises(MeasurementError):
        model.cut_transient(body, 29e-6)
    with pytest.raises(MeasurementError):
        model.cut_transient("op\n", 10.5e-6)
    with pytest.raises(MeasurementError):
        model.cut_transient(body + body, 10.5e-6)
