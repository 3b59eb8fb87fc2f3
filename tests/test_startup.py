import os
import subprocess
import sys

import numpy as np
import pytest

from rovant import startup
from rovant.ngspice import MeasurementError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = 50e6
T_EN = 1e-6
T_KICK = 0.3e-6


def run(tau_grow=60e-9, tau_decay=50e-9, final=0.3, stuck=False, en_rises=True, ringing=False):
    t = np.arange(0, 5e-6, 0.25e-9)
    phase = np.sin(2 * np.pi * F * t)
    kick = np.where(t >= T_KICK, 10e-3 * np.exp(-(t - T_KICK) / tau_decay), 0.0) * (t < T_EN)
    x = np.clip((t - T_EN) / tau_grow, 0, None)
    grow = np.where(t >= T_EN, final / (1 + (final / 1e-3 - 1) * np.exp(-x)), 0.0)
    # the shorted tank does not ring: the kick is a step that the switch discharges; an open one rings
    tank = (kick * phase if ringing else kick) + grow * phase
    vdd = np.full_like(t, 1.2)
    en = np.clip((t - T_EN) / 100e-12, 0, 1) * 1.2 if en_rises else 1.2 - np.clip((t - T_EN) / 100e-12, 0, 1) * 1.2
    vcm = np.full_like(t, 0.444)
    out = np.full_like(t, 1.2) if stuck else vcm.copy()
    columns = {"en": en, "lsen": 0.45 + tank / 2, "lref": 0.45 - tank / 2, "vosp": out + 0.01, "vosn": out - 0.01,
               "vorp": vcm + 0.1, "vorn": vcm - 0.1, "vcm": vcm, "vdd": vdd}
    return t, columns


def expected_t90(tau_grow=60e-9, final=0.3):
    return tau_grow * np.log(9 * (final / 1e-3 - 1))


def test_t90_of_a_known_growth():
    t, c = run()
    f = startup.figures(t, c)
    assert f["decay_ok"] == 1 and f["tia_settled"] == 1
    assert f["t90_us"] == pytest.approx(expected_t90() * 1e6, abs=0.03)


def test_slower_growth_gives_twice_the_time():
    t, c = run(tau_grow=120e-9)
    assert startup.figures(t, c)["t90_us"] == pytest.approx(expected_t90(120e-9) * 1e6, abs=0.04)


def test_kick_that_does_not_decay_withholds_t90():
    t, c = run(tau_decay=5e-6, ringing=True)
    f = startup.figures(t, c)
    assert f["decay_ok"] == 0 and "t90_us" not in f
    t, c = run(tau_decay=5e-6)
    assert startup.figures(t, c)["decay_ok"] == 0


def test_stuck_tia_withholds_t90():
    t, c = run(stuck=True)
    f = startup.figures(t, c)
    assert f["tia_settled"] == 0 and "t90_us" not in f


def test_falling_enable_is_no_edge():
    t, c = run(en_rises=False)
    with pytest.raises(MeasurementError, match="enable"):
        startup.figures(t, c)


def test_dead_oscillator_fails():
    t, c = run(final=0.0011)
    with pytest.raises(MeasurementError, match="did not start"):
        startup.figures(t, c)


def test_missing_kick_fails():
    t, c = run()
    c["lsen"] = np.where(t < T_EN, 0.45, c["lsen"])
    c["lref"] = np.where(t < T_EN, 0.45, c["lref"])
    with pytest.raises(MeasurementError, match="kick"):
        startup.figures(t, c)


def test_command_without_output_fails_and_prints_no_t90(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "rovant.startup"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "t90_us" not in read_figures(result.stdout)


def test_command_with_stuck_tia_fails(tmp_path):
    t, c = run(stuck=True)
    step = 4
    with open(tmp_path / "startup.txt", "w") as handle:
        for i in range(0, len(t), step):
            handle.write(" ".join(f"{t[i]:.9e} {c[n][i]:.9e}" for n in startup.COLUMNS) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", "rovant.startup"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert read_figures(result.stdout).get("tia_settled") == 0


def test_kick_into_the_shorted_tank_is_seen_though_it_decays_in_nanoseconds():
    t, c = run(tau_decay=4e-9)
    f = startup.figures(t, c)
    assert f["decay_ok"] == 1
    assert f["t90_us"] == pytest.approx(expected_t90() * 1e6, abs=0.03)
