"""Resolution estimate from held-phase .noise runs and a clocked transient.

ngspice has no periodic noise analysis, so the channel is analysed with its mixer held in each phase and the
clocked effects are put back here: the OTA's baseband noise is multiplied by the low-frequency noise gain G_lf
measured in a clocked transient, and the noise current through the mixer near the odd harmonics of f_exc is folded
to baseband with the weights of a +-1 square wave.

Also read here: the running tank's frequency, amplitude and common mode, which set the signal, and the
parasitic capacitance of an extracted cell, which the bench adds to its schematic copy of the drawn channel.
"""

import math
import os

import numpy as np

from rovant.dout import window_mean
from rovant.ngspice import MeasurementError, read_table, spice_number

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


def tank_state(t, vsen, vref, settle=0.005):
    """Frequency, differential amplitude of the fundamental and mean common mode of a running tank.

    Taken over the whole periods between the first and last rising zero crossings of V_LSEN - V_LREF; the two halves
    of that window must agree within `settle` (relative) in amplitude, or the tank is still moving.
    """
    t = np.asarray(t, float)
    vd = np.asarray(vsen, float) - np.asarray(vref, float)
    cm = 0.5 * (np.asarray(vsen, float) + np.asarray(vref, float))
    if len(t) != len(vd) or len(t) < 2 or not (np.all(np.isfinite(vd)) and np.all(np.isfinite(t))):
        raise MeasurementError("tank voltages are missing or not finite")
    x = vd - np.mean(vd)
    rising = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(rising) < 11:
        raise MeasurementError(f"{len(rising)} rising crossings of the tank voltage: no steady oscillation to read")
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / (x[rising + 1] - x[rising])
    periods = len(crossings) - 1
    periods -= periods % 2
    start, stop = crossings[0], crossings[periods]
    f = periods / (stop - start)

    def fundamental(a, b):
        grid = np.linspace(a, b, 64 * round((b - a) * f) + 1)
        phasor = np.interp(grid, t, vd) * np.exp(-2j * math.pi * f * grid)
        return 2 * abs(np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))) / (b - a)

    middle = crossings[periods // 2]
    first, second = fundamental(start, middle), fundamental(middle, stop)
    if not abs(second - first) <= settle * max(first, second):
        raise MeasurementError(f"tank amplitude moves from {first:.4g} to {second:.4g} V: not settled")
    return {"f_exc": f, "amplitude": fundamental(start, stop), "common_mode": window_mean(t, cm, start, stop)}


def join_continuations(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: lines} of every .subckt in a netlist, names in lower case."""
    found = {}
    current = None
    for line in join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        if current is not None:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def level_nets(lines):
    """Nets of a subcircuit at its own level: its ports and the nodes of its elements, in lower case."""
    nets = {word.lower() for word in lines[0].split()[2:]}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in "mq":
            nodes = words[1:5]
        else:
            nodes = words[1:3]
        nets.update(node.lower() for node in nodes)
    return nets


def extracted_loads(text, cell, nets, level, ground="vss"):
    """The parasitic capacitors of an extracted, flat `cell` that touch `nets`, to be added to its schematic.

    Returns ([(net, other, farads)], {net: total farads}). A capacitor to a net of the schematic level (`level`) keeps
    that net; one to a net inside a child or to the substrate goes to `ground`. Capacitors between two of `nets`
    appear once and count in both totals. A netlist without that cell, without parasitic capacitors (a schematic)
    or without one of `nets` is an error.
    """
    found = subcircuits(text).get(cell.lower())
    if found is None:
        raise MeasurementError(f"no {cell} subcircuit in the netlist: its extracted layout is needed")
    wanted = [net.lower() for net in nets]
    level = {net.lower() for net in level}
    summed = {}
    count = 0
    for line in found[1:]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor without a value in {cell}: {line.strip()!r}")
        a, b = words[1].lower(), words[2].lower()
        value = words[3].split("=", 1)[-1]
        try:
            farads = spice_number(value)
        except MeasurementError:
            raise MeasurementError(f"capacitor value not read in {cell}: {line.strip()!r}") from None
        if not (math.isfinite(farads) and farads >= 0):
            raise MeasurementError(f"capacitor value {farads:g} in {cell} is not a capacitance: {line.strip()!r}")
        count += 1
        if a not in wanted and b not in wanted:
            continue
        if b in wanted and (a not in wanted or wanted.index(b) < wanted.index(a)):
            a, b = b, a
        if b not in wanted and b not in level:
            b = ground
        if a != b:
            summed[a, b] = summed.get((a, b), 0.0) + farads
    if count == 0:
        raise MeasurementError(f"{cell} in the netlist holds no parasitic capacitor: it is not the extracted layout")
    totals = {net: sum(farads for pair, farads in summed.items() if net in pair) for net in wanted}
    missing = [net for net, farads in totals.items() if farads <= 0]
    if missing:
        raise MeasurementError(f"no extracted capacitance on net {missing[0]} of {cell}")
    return [(a, b, farads) for (a, b), farads in summed.items()], totals
