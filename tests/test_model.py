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


def synthetic_runs(g, vlim, offset, rf=60e3):
    drives = [0.1, -0.1, 0.05, 0.1j, -0.05j]
    runs = []
    for d in drives:
        u = 1j * W * 1e-12 * 0.3 * d
        x = -2 / math.pi * rf * (u * g).real
        runs.append((u, vlim * math.tanh(x / vlim) + offset))
    return runs


def test_fit_sensor_recovers_gain_compression_and_offset():
    g = 1.02 * np.exp(-0.05j)
    fitted, vlim, offset, residual = model.fit_sensor(synthetic_runs(g, 1.5, 2e-3), 60e3)
    assert fitted.real == pytest.approx(g.real, rel=2e-3)
    assert fitted.imag == pytest.approx(g.imag, rel=2e-2)
    assert vlim == pytest.approx(1.5, rel=0.05)
    assert offset == pytest.approx(2e-3, abs=2e-5)


def test_fit_sensor_linear_gives_no_compression():
    _, vlim, _, _ = model.fit_sensor(synthetic_runs(1.0, 1e6, 0.0), 60e3)
    assert vlim == model.VLIM_LINEAR


def test_fit_sensor_needs_four_runs():
    with pytest.raises(MeasurementError):
        model.fit_sensor(synthetic_runs(1.0, 2.0, 0.0)[:3], 60e3)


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


def test_common_mode_admittance_of_a_known_load():
    y = 2.2e-3 + 1j * W * 0.9e-12
    v = np.array([0.01, 0.03, 0.015j, -0.03, 0.047], complex)
    fitted, miss = model.common_mode_admittance(v, y * v + 3e-6)
    assert fitted == pytest.approx(y)
    assert miss < 1e-12
    with pytest.raises(MeasurementError):
        model.common_mode_admittance(v[:2], y * v[:2])
    with pytest.raises(MeasurementError):
        model.common_mode_admittance(np.full(4, 0.02), np.full(4, 1e-5))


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
