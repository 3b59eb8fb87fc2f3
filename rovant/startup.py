"""Start-up figures: oscillator t90 after enable, decay of a kick with EN low, and the TIAs' settling.

Run as `python3 -m rovant.startup` after the startup deck: it reads $SIGNOFF_DIR/startup.txt.
t90_us is printed only when the kick decayed with EN low and both TIAs left their stuck state and settled at V_CM,
since otherwise the run did not start from the state that the row assumes.
"""

import os

import numpy as np

from rovant.bench import setting
from rovant.ngspice import MeasurementError, read_table, run_command

COLUMNS = ("en", "lsen", "lref", "vosp", "vosn", "vorp", "vorn", "vcm", "vdd")
PERIOD = 20e-9
DECAY_WAIT = 0.5e-6
DECAY_RATIO = 0.1
KICK_MIN = 5e-3
CM_TOLERANCE = 0.03
RAIL_MARGIN = 0.1


def envelope(t, v, period=PERIOD):
    """Peak of |v - local mean| over a sliding window of two periods, on the given time points."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    grid = np.arange(t[0], t[-1], period / 20)
    u = np.interp(grid, t, v)
    width = 40
    if len(u) <= width:
        raise MeasurementError("run shorter than two periods")
    windows = np.lib.stride_tricks.sliding_window_view(u, width)
    peak = 0.5 * (windows.max(axis=1) - windows.min(axis=1))
    centre = grid[width // 2: width // 2 + len(peak)]
    return np.interp(t, centre, peak)


def edge_time(t, v, level):
    """First rising crossing of level, interpolated."""
    above = np.nonzero(np.asarray(v) >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError("no enable edge in the run")
    i = above[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def decay_ok(t, tank, t_enable):
    """The kick given with EN low has fallen below a tenth of its peak DECAY_WAIT later.

    The shorted tank discharges the kick within a few nanoseconds, faster than the envelope's window, so its
    peak is taken from the tank voltage itself.
    """
    before = np.nonzero(t < t_enable)[0]
    if len(before) == 0:
        raise MeasurementError("no time before enable")
    # the bench settles for the first quarter of the time before enable, then kicks
    settled = before[t[before] < t[0] + 0.25 * (t_enable - t[0])]
    if len(settled) == 0:
        raise MeasurementError("no settled time before the kick")
    baseline = np.median(tank[settled])
    deviation = np.abs(tank[before] - baseline)
    peak_index = int(before[np.argmax(deviation)])
    peak = float(deviation.max())
    if peak < KICK_MIN:
        raise MeasurementError(f"kick of {peak * 1e3:.2f} mV with EN low: the kick did not reach the tank")
    t_check = t[peak_index] + DECAY_WAIT
    if t_check + 2 * PERIOD >= t_enable:
        raise MeasurementError("enable comes before the kick could decay")
    late = (t >= t_check) & (t <= t_check + 2 * PERIOD)
    return bool(np.max(np.abs(tank[late] - baseline)) < DECAY_RATIO * peak)


def t90(t, env, t_enable):
    """Time from enable to 90% of the final amplitude (mean envelope over the last 0.5 us)."""
    final = float(np.mean(env[t >= t[-1] - 0.5e-6]))
    if final < 0.05:
        raise MeasurementError(f"final amplitude {final * 1e3:.1f} mV: the oscillator did not start")
    after = np.nonzero((t > t_enable) & (env >= 0.9 * final))[0]
    if len(after) == 0:
        raise MeasurementError("the amplitude never reached 90% of its final value")
    return t[after[0]] - t_enable


def tia_settled(t, columns):
    """Both TIAs hold their output common mode at V_CM, away from the rails, over the last 0.5 us."""
    end = t >= t[-1] - 0.5e-6
    vcm = float(np.mean(columns["vcm"][end]))
    vdd = float(np.mean(columns["vdd"][end]))
    for p, n in (("vosp", "vosn"), ("vorp", "vorn")):
        cm = 0.5 * (columns[p][end] + columns[n][end])
        if np.max(np.abs(cm - vcm)) > CM_TOLERANCE:
            return False
        for name in (p, n):
            if np.min(columns[name][end]) < RAIL_MARGIN or np.max(columns[name][end]) > vdd - RAIL_MARGIN:
                return False
    return True


def figures(t, columns):
    vdd = float(np.max(columns["vdd"]))
    t_enable = edge_time(t, columns["en"], 0.5 * vdd)
    tank = columns["lsen"] - columns["lref"]
    env = envelope(t, tank)
    result = {
        "decay_ok": 1.0 if decay_ok(t, tank, t_enable) else 0.0,
        "tia_settled": 1.0 if tia_settled(t, columns) else 0.0,
    }
    if result["decay_ok"] and result["tia_settled"]:
        result["t90_us"] = t90(t, env, t_enable) * 1e6
    return result


def main():
    folder = setting("DIR")
    t, columns = read_table(os.path.join(folder, "startup.txt"), COLUMNS)
    found = figures(t, columns)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if "t90_us" not in found:
        raise MeasurementError("no t90_us: the run did not start from the settled disabled state with both TIAs at V_CM")


if __name__ == "__main__":
    run_command("startup", main)
