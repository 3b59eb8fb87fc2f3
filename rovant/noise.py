"""Resolution estimate from held-phase .noise runs and a clocked transient.

ngspice has no periodic noise analysis, so the channel is analysed with its mixer held in each phase and the
clocked effects are put back here: the OTA's baseband noise is multiplied by the low-frequency noise gain G_lf
measured in a clocked transient, and the noise current through the mixer near the odd harmonics of f_exc is folded
to baseband with the weights of a +-1 square wave.
"""

import math
import os

import numpy as np

from rovant.dout import window_mean
from rovant.ngspice import MeasurementError, read_table

BAND = (10.0, 2e3)
SUMMARIES = ("frequency", "onoise_spectrum", "inoise_spectrum")


def fold_weight(n):
    """Share of a noise density at n f_exc that a +-1 square wave brings to baseband: 8/(pi^2 n^2), odd n."""
    if n < 1 or n % 2 == 0:
        raise ValueError(f"harmonic {n} is not odd and positive")
    return 8.0 / (math.pi ** 2 * n ** 2)


def value_at(frequency, density, target):
    """The density at one frequency of the sweep; a sweep without that point is an error."""
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasurementError(f"no noise point at {target:g} Hz (nearest {frequency[index]:g} Hz)")
    return float(np.asarray(density, float)[index])


def fold(frequency, density, f_exc, harmonics):
    """Baseband density (per Hz, one-sided) of a current of density `density` commutated by a +-1 square wave.

    The odd harmonics up to `harmonics` are read from the sweep; the weight left above them (the weights sum to 1)
    takes the density at the last one, as for a current that is flat at high frequency.
    """
    if harmonics < 1:
        raise ValueError("at least the first harmonic is needed")
    total = 0.0
    weight = 0.0
    last = 0.0
    for n in range(1, harmonics + 1, 2):
        last = value_at(frequency, density, n * f_exc)
        if not math.isfinite(last) or last < 0:
            raise MeasurementError(f"noise density {last:g} at harmonic {n} is not a density")
        total += fold_weight(n) * last
        weight += fold_weight(n)
    return total + (1.0 - weight) * last


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over [low, high], taken as a power law between points (exact for white and 1/f)."""
    f = np.asarray(frequency, float)
    s = np.asarray(density, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("noise sweep is not increasing in frequency")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"noise sweep {f[0]:g}..{f[-1]:g} Hz does not cover {low:g}..{high:g} Hz")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise MeasurementError("noise density is not positive and finite")
    logf, logs = np.log(f), np.log(s)
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = np.exp(np.interp(np.log(points), logf, logs))
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def g_lf(t, vd, before, after, step):
    """Low-frequency noise gain: the change of the mean differential output between two windows over the step."""
    if step == 0:
        raise ValueError("the offset step is zero")
    gain = (window_mean(t, vd, *after) - window_mean(t, vd, *before)) / step
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"G_lf = {gain:g}: the output does not follow the offset")
    return gain


def output_density(held_total, held_ota, gain_lf, transimpedance, folded):
    """Clocked output density: the held-phase baseband noise, the OTA's part raised from gain 1 to G_lf, and the
    folded current through the TIA's transimpedance."""
    held_total = np.asarray(held_total, float)
    held_ota = np.asarray(held_ota, float)
    if np.any(held_ota > held_total * (1 + 1e-6)):
        raise MeasurementError("the OTA's share exceeds the whole held-phase noise")
    return held_total + (gain_lf ** 2 - 1) * held_ota + transimpedance ** 2 * folded


def resolution_ph(noise_power, gain_v_per_nh):
    """Output noise power (V^2) referred to inductance through the channel gain (V/nH), in pH rms."""
    if not gain_v_per_nh > 0:
        raise MeasurementError(f"channel gain {gain_v_per_nh:g} V/nH is not positive")
    if not noise_power >= 0:
        raise MeasurementError(f"noise power {noise_power:g} V^2 is not a power")
    return 1e3 * math.sqrt(noise_power) / gain_v_per_nh


def worst(cases):
    """The largest of named figures, as (name, value)."""
    if not cases:
        raise MeasurementError("no case to pick from")
    for name, value in cases.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    name = max(cases, key=cases.get)
    return name, cases[name]


def header_names(words):
    """Vector names from a wr_vecnames header, which repeats the scale's name before each vector's.

    Some devices name their noise sources with spaces ('nr1_end parasitic resistance noise'), so a name runs to
    the next scale name; a name given twice gets '#2', '#3' appended.
    """
    if not words:
        return []
    scale = words[0]
    names = []
    index = 0
    while index < len(words):
        if words[index] != scale or index + 1 >= len(words):
            return []
        end = index + 2
        while end < len(words) and words[end] != scale:
            end += 1
        name = " ".join(words[index + 1:end])
        count = sum(1 for known in names if known == name or known.startswith(name + "#"))
        names.append(name if count == 0 else f"{name}#{count + 1}")
        index = end
    return names


def read_named_table(path):
    """A wrdata file written with wr_vecnames: (scale, {name: values}) for every vector in it."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise MeasurementError(f"no simulation output: {path}: {error.strerror}") from None
    names = header_names(header)
    if not names:
        raise MeasurementError(f"{path}: no vector names in the first line")
    body_path = f"{path}.body"
    with open(body_path, "w") as handle:
        handle.write(body)
    try:
        return read_table(body_path, names)
    finally:
        os.remove(body_path)


def device_totals(names):
    """The per-device output-noise vectors of a .noise summary, without each device's partial ones."""
    noise = [name for name in names if name.startswith("onoise_") and name not in SUMMARIES]
    names_set = set(noise)
    totals = []
    for name in noise:
        parts = name.split("_")
        if not any("_".join(parts[:k]) in names_set for k in range(2, len(parts))):
            totals.append(name)
    return totals


def held_densities(columns, path):
    """Output power density of the whole held-phase circuit and of the devices under an instance path.

    The devices' own totals must add up to the whole; a path that holds no device is an error.
    """
    if "onoise_spectrum" not in columns:
        raise MeasurementError("no onoise_spectrum in the noise output")
    whole = np.asarray(columns["onoise_spectrum"], float) ** 2
    totals = device_totals(columns)
    summed = sum(np.asarray(columns[name], float) ** 2 for name in totals)
    if not totals or not np.allclose(summed, whole, rtol=0.02, atol=0):
        raise MeasurementError("the devices' noise does not add up to the output noise")
    key = f".{path.lower()}."
    inside = [name for name in totals if key in name.lower()]
    if not inside:
        raise MeasurementError(f"no noisy device under {path}")
    return whole, sum(np.asarray(columns[name], float) ** 2 for name in inside)
