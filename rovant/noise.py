"""Resolution estimate from held-phase .noise runs and clocked transients, source by source.

ngspice has no periodic noise analysis, so the channels are analysed with their mixers held in each phase and the
clocked effects are put back here, each source by where it enters:

- after the mixer (the tia: OTA, R_f, C_f, C_s, CMFB) a source reaches the output at baseband as in the held
  phase; the OTA's (ota_core and ota_cmfb devices) is raised from gain 1 to the low-frequency noise gain G_lf,
  which a clocked transient measures;
- before the mixer (the summing node S: trim switches, the capacitors' plates, C_ref and C_dummy, the mixer's
  switches, the tank) the mixer chops a source's baseband part out of the band, so its held-phase baseband part
  is dropped.

Every source, on either side, also reaches the output through the noise current into the mixer near the odd
harmonics of f_exc, which the mixer folds to baseband with the weights of a +-1 square wave.

Also read here: the running tank's frequency, coil-node phasors and common mode, which set the signal; the channel
copies without their mixer; and the parasitic capacitance of an extracted cell, which the bench adds to its
schematic copy of the drawn channel.
"""

import math
import os

import numpy as np

from rovant.dout import window_mean
from rovant.model import phasor
from rovant.ngspice import MeasurementError, read_table, spice_number

BAND = (10.0, 2e3)
SUMMARIES = ("frequency", "onoise_spectrum", "inoise_spectrum")
FLICKER = ("flicker", "1/f", "1overf")
SHOT = ("ibs", "ibd", "igs", "igd")
THERMAL = ("idid", "ididedge", "igig", "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")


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


def band_power(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over [low, high]: a power law between points (exact for white and 1/f), a straight
    line where a point is zero."""
    f = np.asarray(frequency, float)
    s = np.asarray(density, float)
    if len(f) < 2 or len(s) != len(f) or np.any(np.diff(f) <= 0):
        raise MeasurementError("noise sweep is not increasing in frequency")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"noise sweep {f[0]:g}..{f[-1]:g} Hz does not cover {low:g}..{high:g} Hz")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise MeasurementError("noise density is negative or not finite")

    def at(x):
        i = min(max(int(np.searchsorted(f, x)) - 1, 0), len(f) - 2)
        f1, f2, s1, s2 = f[i], f[i + 1], s[i], s[i + 1]
        if s1 > 0 and s2 > 0:
            return s1 * (s2 / s1) ** (math.log(x / f1) / math.log(f2 / f1))
        return s1 + (s2 - s1) * (x - f1) / (f2 - f1)

    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = [at(low)] + list(s[inside]) + [at(high)]
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 > 0 and s2 > 0:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                total += s1 * f1 * math.log(f2 / f1)
            else:
                total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
        else:
            total += 0.5 * (s1 + s2) * (f2 - f1)
    return total


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """band_power of a density that must be positive everywhere (a whole output's)."""
    s = np.asarray(density, float)
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise MeasurementError("noise density is not positive and finite")
    return band_power(frequency, s, low, high)


def g_lf(t, vd, before, after, step, sign):
    """Low-frequency noise gain from a step in series with the mixer's output, between the mixer and the tia.

    The switched summing node turns that step into the current 2 f_exc C_S step through the feedback resistors,
    that is (G_lf - 1) step at the output; an offset at the OTA's input also moves the output by itself, so G_lf is
    1 plus the measured part. `sign` is +1 where the mixer's stepped pin is on the tia's INN, -1 on its INP.
    """
    if step == 0:
        raise ValueError("the offset step is zero")
    if sign not in (1, -1):
        raise ValueError(f"sign {sign} is not +1 or -1")
    switched = sign * (window_mean(t, vd, *after) - window_mean(t, vd, *before)) / step
    if not math.isfinite(switched) or switched <= 0:
        raise MeasurementError(f"G_lf - 1 = {switched:g}: the output does not follow the offset")
    return 1.0 + switched


def resolution_ph(noise_power, gain_v_per_nh):
    """Output noise power (V^2) referred to inductance through the channel gain (V/nH), in pH rms."""
    if not gain_v_per_nh > 0:
        raise MeasurementError(f"channel gain {gain_v_per_nh:g} V/nH is not positive")
    if not noise_power >= 0:
        raise MeasurementError(f"noise power {noise_power:g} V^2 is not a power")
    return 1e3 * math.sqrt(noise_power) / gain_v_per_nh


def ratio_slope(dout_0, dout_1, dl_nh):
    """D_out's slope (per nH) between two whole-circuit runs dl_nh apart; it must rise with dL."""
    slope = (dout_1 - dout_0) / dl_nh
    if not math.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"D_out moves by {dout_1 - dout_0:g} over {dl_nh:g} nH: no transfer to refer to")
    return slope


def case_resolution_ph(power_sen, power_ref, dout, vo_ref, slope_per_nh):
    """Resolution at one D_out: D_out = Vo,sen/Vo,ref moves by (dVo,sen - D_out dVo,ref)/Vo,ref, so the channels'
    output noise powers add as P_sen + D_out^2 P_ref, referred to inductance through |Vo,ref| times D_out's slope."""
    if not abs(vo_ref) >= 1e-3:
        raise MeasurementError(f"reference output {vo_ref * 1e3:g} mV: no reference signal")
    if not (power_sen >= 0 and power_ref >= 0):
        raise MeasurementError("a channel's noise power is not a power")
    return resolution_ph(power_sen + dout ** 2 * power_ref, abs(vo_ref) * slope_per_nh)


def amplitude_sensitivity(dout_low, dout_high, factor):
    """dD_out / d(ln A) from two segments whose coil amplitudes differ by `factor`."""
    if not factor > 0 or factor == 1:
        raise ValueError(f"amplitude factor {factor} does not change the amplitude")
    value = (dout_high - dout_low) / math.log(factor)
    if not math.isfinite(value):
        raise MeasurementError("D_out against amplitude is not finite")
    return value


def amplitude_noise_ph(sensitivity, relative_rms, slope_per_nh):
    """The tank's relative amplitude noise (rms over the band) as inductance noise of D_out, in pH rms."""
    if not slope_per_nh > 0:
        raise MeasurementError(f"D_out's slope {slope_per_nh:g} per nH is not positive")
    if not relative_rms >= 0:
        raise MeasurementError(f"relative amplitude noise {relative_rms:g} is not a noise")
    return 1e3 * abs(sensitivity) * relative_rms / slope_per_nh


def with_amplitude_noise(res_ph, am_ph, share=0.1):
    """(estimate, entered): the amplitude noise enters, in power, where it is more than `share` of the rest."""
    if not (res_ph >= 0 and am_ph >= 0):
        raise MeasurementError("a resolution figure is not a noise")
    if am_ph > share * res_ph:
        return math.sqrt(res_ph ** 2 + am_ph ** 2), True
    return res_ph, False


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


def source_kind(part):
    """The kind of noise that a partial vector's name gives after its device's: 1/f, thermal, shot, or that
    name itself where it tells none of them."""
    name = part.lower().split("#")[0].strip()
    if any(word in name for word in FLICKER):
        return "1/f"
    if "shot" in name or name in SHOT:
        return "shot"
    if "thermal" in name or name in THERMAL:
        return "thermal"
    return name


def device_path(total):
    """Instance path of a device's output-noise vector: 'onoise_n.xsen.x3.x1.xm1.nsg13_lv_pmos' gives
    'xsen.x3.x1.xm1.nsg13_lv_pmos' (the leading letter is the device type), 'onoise_rsen' gives 'rsen'."""
    name = total[len("onoise_"):] if total.startswith("onoise_") else total
    return name.split(".", 1)[1] if "." in name else name


def sources(columns):
    """{(device path, kind): output power density} of a .noise output written with 'all'.

    A device's partial vectors give its kinds (a device without partials is one source of kind 'all'); the
    partials must add up to their device, and the devices to the output noise.
    """
    if "onoise_spectrum" not in columns:
        raise MeasurementError("no onoise_spectrum in the noise output")
    whole = np.asarray(columns["onoise_spectrum"], float) ** 2
    totals = device_totals(columns)
    if not totals:
        raise MeasurementError("no device vectors in the noise output")
    found = {}
    summed = np.zeros_like(whole)
    for total in totals:
        power = np.asarray(columns[total], float) ** 2
        path = device_path(total)
        parts = [name for name in columns if name.startswith(total + "_")]
        if parts:
            part_power = [np.asarray(columns[name], float) ** 2 for name in parts]
            if not np.allclose(sum(part_power), power, rtol=0.02, atol=0):
                raise MeasurementError(f"the partial noise vectors of {path} do not add up to it")
            for name, value in zip(parts, part_power):
                key = (path, source_kind(name[len(total) + 1:]))
                found[key] = found.get(key, 0.0) + value
        else:
            found[(path, "all")] = power
        summed = summed + power
    if not np.allclose(summed, whole, rtol=0.02, atol=0):
        raise MeasurementError("the devices' noise does not add up to the output noise")
    return found


def under(path, prefixes):
    """Whether a device path is one of the prefixes or lies below one."""
    return any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)


def channel_sources(baseband, mixer, transimpedance, f_exc, harmonics, gain_lf, after, ota):
    """Every source's output noise power over the band in the clocked channel, averaged over the held phases.

    baseband: (frequency, columns) of each phase's .noise at the output; mixer: the same for the noise current
    into the mixer at the harmonics of f_exc; transimpedance: each phase's output per ampere into the mixer at low
    frequency (ohm). after: instance paths of what lies after the mixer (the tia side); ota: those of them that
    G_lf raises. A source is a device and a kind; each gets 'held' (after the mixer only: its baseband part at
    gain 1), 'extra' (the OTA's: (G_lf^2 - 1) times that), 'folded' (its current into the mixer, folded to
    baseband) and 'power', their sum. A source in one run and not another, or an OTA path that names no noisy
    device, is an error.
    """
    phases = len(baseband)
    if phases == 0 or len(mixer) != phases or len(transimpedance) != phases:
        raise MeasurementError("each held phase needs its baseband run, its mixer-current run and its transimpedance")
    if not gain_lf >= 1:
        raise MeasurementError(f"G_lf = {gain_lf:g} is under 1")
    if not all(under(prefix, after) for prefix in ota):
        raise MeasurementError("an OTA instance is not after the mixer")
    band = BAND[1] - BAND[0]
    totals = {}
    keys = None
    for (f, columns), (fh, current), zt in zip(baseband, mixer, transimpedance):
        held = sources(columns)
        through = sources(current)
        for one, other in ((held, through), (through, held), (held, keys or held), (keys or held, held)):
            missing = sorted(set(other) - set(one))
            if missing:
                raise MeasurementError(f"noise source {missing[0][0]} ({missing[0][1]}) is missing from a run")
        keys = set(held)
        if not (math.isfinite(zt) and zt > 0):
            raise MeasurementError(f"transimpedance {zt:g} ohm is not positive")
        for key in keys:
            entry = totals.setdefault(key, {"held": 0.0, "extra": 0.0, "folded": 0.0})
            if under(key[0], after):
                power = band_power(f, held[key])
                entry["held"] += power / phases
                if under(key[0], ota):
                    entry["extra"] += (gain_lf ** 2 - 1) * power / phases
            entry["folded"] += zt ** 2 * fold(fh, through[key], f_exc, harmonics) * band / phases
    paths = {key[0] for key in keys}
    for prefix in ota:
        if not any(under(path, [prefix]) for path in paths):
            raise MeasurementError(f"no noisy device under {prefix}")
    out = []
    for (path, kind), entry in totals.items():
        out.append({"path": path, "kind": kind, "where": "after" if under(path, after) else "before",
                    "power": entry["held"] + entry["extra"] + entry["folded"], **entry})
    return out


def parts(found):
    """A channel's output power and its parts, summed over its sources."""
    return {name: sum(source[name] for source in found) for name in ("held", "extra", "folded", "power")}


def rank(found, count=5):
    """The `count` largest sources by output power, the largest first (equal ones by name)."""
    if count < 1:
        raise ValueError("rank at least one source")
    for source in found:
        if not (math.isfinite(source["power"]) and source["power"] >= 0):
            raise MeasurementError(f"noise power of {source['path']} is not a power")
    return sorted(found, key=lambda source: (-source["power"], source["path"], source["kind"]))[:count]


def tank_state(t, vsen, vref, settle=0.005):
    """Frequency, fundamentals and mean common mode of a running tank.

    Taken over the whole periods between the first and last rising zero crossings of V_LSEN - V_LREF; the two halves
    of that window must agree within `settle` (relative) in differential amplitude, or the tank is still moving.
    Gives 'amplitude' (differential peak), 'sen' and 'ref' (each node's complex peak amplitude), 'amp_sen',
    'amp_ref', 'common_mode' and the window ('start', 'stop').
    """
    t = np.asarray(t, float)
    vsen = np.asarray(vsen, float)
    vref = np.asarray(vref, float)
    if len(t) != len(vsen) or len(t) != len(vref) or len(t) < 2 or not (
            np.all(np.isfinite(vsen)) and np.all(np.isfinite(vref)) and np.all(np.isfinite(t))):
        raise MeasurementError("tank voltages are missing or not finite")
    vd = vsen - vref
    x = vd - np.mean(vd)
    rising = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(rising) < 11:
        raise MeasurementError(f"{len(rising)} rising crossings of the tank voltage: no steady oscillation to read")
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / (x[rising + 1] - x[rising])
    periods = len(crossings) - 1
    periods -= periods % 2
    start, stop = crossings[0], crossings[periods]
    f = periods / (stop - start)
    middle = crossings[periods // 2]
    first, second = abs(phasor(t, vd, f, start, middle)), abs(phasor(t, vd, f, middle, stop))
    if not abs(second - first) <= settle * max(first, second):
        raise MeasurementError(f"tank amplitude moves from {first:.4g} to {second:.4g} V: not settled")
    sen, ref = phasor(t, vsen, f, start, stop), phasor(t, vref, f, start, stop)
    return {"f_exc": f, "amplitude": abs(phasor(t, vd, f, start, stop)), "sen": sen, "ref": ref,
            "amp_sen": abs(sen), "amp_ref": abs(ref),
            "common_mode": window_mean(t, 0.5 * (vsen + vref), start, stop), "start": start, "stop": stop}


def drive(state):
    """The coil-node drive that repeats a tank's fundamentals: V_LREF = cm - aref sin(w t) and V_LSEN = cm +
    asi sin(w t) + asq cos(w t), the time origin where V_LREF falls through its mean."""
    ref, sen = complex(state["ref"]), complex(state["sen"])
    if not abs(ref) > 0:
        raise MeasurementError("no reference coil voltage")
    # turn the reference phasor to +j|ref|, which is -|ref| sin(w t)
    turned = sen * 1j * ref.conjugate() / abs(ref)
    return {"aref": abs(ref), "asi": -turned.imag, "asq": turned.real, "cm": state["common_mode"]}


def element_nodes(words):
    """The nodes of one netlist element: an X instance's up to its cell, a MOS's or BJT's four, others' two."""
    kind = words[0][0].lower()
    if kind == "x":
        return [word for word in words[1:] if "=" not in word][:-1]
    if kind in "mq":
        return words[1:5]
    return words[1:3]


def instances_of(lines, cell):
    """(index, words) of each line of a subcircuit that instantiates `cell`."""
    return [(i, line.split()) for i, line in enumerate(lines) if i > 0 and line.split()
            and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == cell.lower()]


def split_channel(lines, name, tia_ports, mixer_ports=("S", "P", "N", "PH1", "PH2", "VSS")):
    """A channel's subcircuit without its mixer, renamed; the mixer's S, P and N nets become its last three ports,
    so that a deck puts the mixer, and an ammeter or a step beside it, outside.

    Returns (lines, sign): sign is +1 where the mixer's P pin drives the tia's INN, -1 where it drives its INP.
    The mixer's other pins must be the channel's PH1, PH2 and VSS pins, and the channel must hold one mixer and
    one tia.
    """
    words = lines[0].split()
    cell = words[1]
    ports = {word.lower() for word in words[2:] if "=" not in word}
    mixers, tias = instances_of(lines, "mixer"), instances_of(lines, "tia")
    if len(mixers) != 1 or len(tias) != 1:
        raise MeasurementError(f"{cell} holds {len(mixers)} mixers and {len(tias)} tias, not one of each")
    index, mixer = mixers[0]
    nodes = element_nodes(mixer)
    if len(nodes) != len(mixer_ports):
        raise MeasurementError(f"the mixer in {cell} has {len(nodes)} pins, not {len(mixer_ports)}")
    for node, port in zip(nodes[3:], mixer_ports[3:]):
        if node.lower() != port.lower() or node.lower() not in ports:
            raise MeasurementError(f"the mixer's {port} in {cell} is on {node}, not on the channel's {port} pin")
    for node in nodes[:3]:
        if node.lower() in ports:
            raise MeasurementError(f"net {node} is already a pin of {cell}")
    tia_nodes = element_nodes(tias[0][1])
    if len(tia_nodes) != len(tia_ports):
        raise MeasurementError(f"the tia in {cell} has {len(tia_nodes)} pins, not {len(tia_ports)}")
    pins = {node.lower(): port.upper() for node, port in zip(tia_nodes, tia_ports)}
    side, other = pins.get(nodes[1].lower()), pins.get(nodes[2].lower())
    if {side, other} != {"INP", "INN"}:
        raise MeasurementError(f"the mixer's P and N in {cell} are not on the tia's INP and INN")
    out = [" ".join([words[0], name] + words[2:] + nodes[:3])]
    out += [line for i, line in enumerate(lines) if 0 < i != index]
    return out, (1 if side == "INN" else -1)


def after_mixer(lines, instance):
    """Instance paths, under a channel's `instance` (its subcircuit `lines`), of what lies after the mixer: its
    tia, and each element of the channel's own level whose nodes are all on the tia's pins."""
    tias = instances_of(lines, "tia")
    if len(tias) != 1:
        raise MeasurementError(f"{lines[0].split()[1]} holds {len(tias)} tias, not one")
    tia_nets = {node.lower() for node in element_nodes(tias[0][1])}
    after = [f"{instance}.{tias[0][1][0]}".lower()]
    for words in (line.split() for line in lines[1:]):
        if not words or words[0][0] in "*.+" or words[0].lower() == tias[0][1][0].lower():
            continue
        if {node.lower() for node in element_nodes(words)} <= tia_nets:
            after.append(f"{instance}.{words[0]}".lower())
    return after


def ota_paths(tia_path, tia_lines, cells=("ota_core", "ota_cmfb")):
    """Instance paths of the OTA's cells under a tia instance; each must be there once."""
    found = []
    for cell in cells:
        hits = instances_of(tia_lines, cell)
        if len(hits) != 1:
            raise MeasurementError(f"the tia holds {len(hits)} {cell}, not one")
        found.append(f"{tia_path}.{hits[0][1][0]}".lower())
    return found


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
        if words and words[0][0] not in "*.":
            nets.update(node.lower() for node in element_nodes(words))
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
