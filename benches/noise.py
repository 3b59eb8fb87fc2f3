"""Resolution estimate at D_out = 0 and 1, source by source; the decks are benches/noise_*.sp.

Each case (dL = 0 and +10 nH) takes its tank and outputs from a short run of the whole front end at that dL, G_lf
and D_out's sensitivity to the tank's amplitude from a clocked run of both channels on that run's coil
fundamentals, and its noise from .noise with the mixers open at baseband and held in each phase through the
mixers, folded in rovant.noise by where each source enters. The oscillator's amplitude noise comes from a .noise
of its tail current.

The held-phase and clocked decks take the channels as netlisted without their mixer, which sits in the deck:
ref_channel from the levels' netlist, and the drawn sens_channel as its schematic with the extracted capacitance
of its summing node, tia inputs and outputs added, read from the extracted sens_channel in $SIGNOFF_NETLIST; a
netlist without it fails.
"""

import math
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, noise  # noqa: E402
from rovant.dout import ratio, window_mean  # noqa: E402
from rovant.ngspice import MeasurementError, read_figures, read_table, require, run_command  # noqa: E402

LEVELS = "build/xschem/levels.spice"
SCHEMATIC = "build/xschem/sens_channel.spice"
DRAWN = "sens_channel"
CELLS = ("bias", "osc_lc", "comp_clk", "mixer", "ota_core", "ota_cmfb", DRAWN)
LOADED_NETS = ("S", "INP", "INN", "OAP", "OAN", "VOSP", "VOSN")

# pins in the order that the decks wire them
SENSOR_PINS = ("VDD", "VSS", "LSEN", "LREF", "PH1", "PH2", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
               "OAP", "OAN", "VOSP", "VOSN", "VCM", "IB")
REFERENCE_PINS = ("VDD", "VSS", "LREF", "PH1", "PH2", "OAP", "OAN", "VORP", "VORN", "VCM", "IB")
MIXER_PINS = ("S", "P", "N", "PH1", "PH2", "VSS")
# each channel's instance, its copy and its OTA's bias resistor in the decks
CHANNELS = {"sen": ("xsen", "sens_channel_split", "rbs"), "ref": ("xref", "ref_channel_split", "rbr")}
TITLES = {"sen": "sensor", "ref": "reference"}

CASES = (("d0", 0.0), ("d1", 10.0))
HARMONICS = 39
SWEEP_GRID = 1e4
STEP = 1e-3
AMPLITUDE_STEP = 1.04
T1, T2, T3 = 1.5e-6, 2.7e-6, 3.9e-6
WINDOW = 0.3e-6
OUTPUT_WINDOW = 1e-6
SETTLE = 0.005
LISTED = 5
TANK_COLUMNS = ("lsen", "lref", "vosp", "vosn", "vorp", "vorn", "tail", "dl_nh")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror} (netlist the schematics first)") from None


def cells(netlist):
    """The leaf cells in signoff's netlist; the decks need every one of CELLS."""
    found = noise.subcircuits(read(netlist))
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise MeasurementError(f"{missing[0]} is not in signoff's netlist: the bench's cell list must hold it")
    ports = [port.upper() for port in found["mixer"][0].split()[2:]]
    if tuple(ports) != MIXER_PINS:
        raise MeasurementError(f"the mixer's pins are {' '.join(ports)}: the decks wire {' '.join(MIXER_PINS)}")
    return found


def channel_loads(netlist, channel):
    """Extracted capacitance of the drawn channel's summing, input and output nets, for its schematic copy."""
    try:
        return noise.extracted_loads(read(netlist), DRAWN, LOADED_NETS, noise.level_nets(channel))
    except MeasurementError as error:
        raise MeasurementError(f"{error} ({netlist}): this bench runs the schematic {DRAWN} with the capacitance "
                               f"of {', '.join(LOADED_NETS)} from its extraction, and can't run without it") from None


def with_loads(lines, loads):
    """A subcircuit with capacitors added before its .ends: loads as [(net, other, farads)]."""
    if not lines[-1].split() or lines[-1].split()[0].lower() != ".ends":
        raise MeasurementError(f"{lines[0].split()[1]} does not end with .ends")
    used = {line.split()[0].lower() for line in lines[1:] if line.split()}
    added = [f"cpex{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(loads, 1)]
    if any(line.split()[0] in used for line in added):
        raise MeasurementError(f"an element named cpex* already exists in {lines[0].split()[1]}")
    return lines[:-1] + added + lines[-1:]


def listed(loads):
    """The added capacitors as text, net by net in the order of LOADED_NETS, the largest first."""
    rank = [net.lower() for net in LOADED_NETS]
    ordered = sorted(loads, key=lambda load: (rank.index(load[0]), -load[2]))
    return ", ".join(f"{a.upper()}-{b.upper()} {farads * 1e15:.2f} fF" for a, b, farads in ordered)


def whole(t, period):
    """t rounded to a whole number of periods."""
    return round(t / period) * period


def pins_of(lines, expected):
    ports = tuple(word.upper() for word in lines[0].split()[2:] if "=" not in word)
    if ports != expected:
        raise MeasurementError(f"{lines[0].split()[1]} has the pins {' '.join(ports)}; the decks wire "
                               f"{' '.join(expected)}")


def channels(netlist):
    """The channel copies for the decks, each channel's mixer sign and the paths after its mixer and of its OTA.

    The levels' trim_array and tia must be the schematic sens_channel's own.
    """
    levels = noise.subcircuits(read(os.path.join(bench.ROOT, LEVELS)))
    schematic = noise.subcircuits(read(os.path.join(bench.ROOT, SCHEMATIC)))
    for name in ("ref_channel", "tia", "trim_array"):
        if name not in levels:
            raise MeasurementError(f"{name} is not in {LEVELS}")
    if DRAWN not in schematic:
        raise MeasurementError(f"{DRAWN} is not in {SCHEMATIC}")
    for name in ("tia", "trim_array"):
        if name in schematic and schematic[name] != levels[name]:
            raise MeasurementError(f"{name} differs between {SCHEMATIC} and {LEVELS}: netlist again")
    pins_of(schematic[DRAWN], SENSOR_PINS)
    pins_of(levels["ref_channel"], REFERENCE_PINS)
    loads, totals = channel_loads(netlist, schematic[DRAWN])
    tia_ports = [port for port in levels["tia"][0].split()[2:] if "=" not in port]
    found = {}
    for name, source in (("sen", with_loads(schematic[DRAWN], loads)), ("ref", levels["ref_channel"])):
        instance, copy, bias_resistor = CHANNELS[name]
        # copies without their mixer: the decks put an ammeter and a step beside it, which no pin reaches
        lines, sign = noise.split_channel(source, copy, tia_ports)
        after = noise.after_mixer(lines, instance)
        ota = noise.ota_paths(after[0], levels["tia"])
        found[name] = {"lines": lines, "sign": sign, "after": after + [bias_resistor], "ota": ota}
    text = "\n".join("\n".join(found[name]["lines"]) for name in CHANNELS) + "\n"
    return text, found, loads, totals


def run(folder, title, deck, params, cells_text=""):
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(bench.setting("DIR"), ".spiceinit")
    if os.path.exists(init) and os.path.dirname(os.path.abspath(init)) != os.path.abspath(folder):
        shutil.copy(init, folder)
    return bench.run(bench.compose(title, cells_text + bench.deck_body(deck), params), folder)


def case_state(t, columns, dl_nh):
    """The tank's state and the outputs' means of a whole-circuit run at dl_nh, over its settled end; Vo,ref must
    agree between the two halves of that window."""
    if abs(float(columns["dl_nh"][-1]) - dl_nh) > 1e-6:
        raise MeasurementError(f"the run took dL = {columns['dl_nh'][-1]:g} nH, not {dl_nh:g} nH")
    state = noise.tank_state(t, columns["lsen"], columns["lref"])
    period = 1 / state["f_exc"]
    stop = state["stop"]
    start = stop - round(OUTPUT_WINDOW / period) * period
    middle = stop - round(OUTPUT_WINDOW / period / 2) * period
    vs, vr = columns["vosp"] - columns["vosn"], columns["vorp"] - columns["vorn"]
    halves = [window_mean(t, vr, start, middle), window_mean(t, vr, middle, stop)]
    if not abs(halves[1] - halves[0]) <= SETTLE * abs(halves[1]):
        raise MeasurementError(f"Vo,ref moves from {halves[0] * 1e3:.4g} to {halves[1] * 1e3:.4g} mV at dL = "
                               f"{dl_nh:g} nH: not settled")
    state["vo_sen"] = window_mean(t, vs, start, stop)
    state["vo_ref"] = window_mean(t, vr, start, stop)
    state["dout"] = ratio(state["vo_sen"], state["vo_ref"])
    state["tail"] = window_mean(t, columns["tail"], start, stop)
    return state


def whole_circuit(folder, dl_nh):
    """case_state of a run of the whole front end at dl_nh."""
    run(folder, f"Rovant noise: whole front end at dL = {dl_nh:g} nH", "benches/noise_tank.sp",
        {"dl": f"{dl_nh * 1e-9:.6e}"})
    t, columns = read_table(os.path.join(folder, "tank.txt"), TANK_COLUMNS)
    return case_state(t, columns, dl_nh)


def clocked_times(f_exc):
    """The clocked deck's step instants and window, on whole periods."""
    period = 1 / f_exc
    return tuple(whole(t, period) for t in (T1, T2, T3, WINDOW))


def clocked_figures(t, vs, vr, times, signs):
    """G_lf of each channel from the step windows, and D_out per ln A between the first and the last window."""
    t1, t2, t3, window = times
    first, second, third = (t1 - window, t1), (t2 - window, t2), (t3 - window, t3)
    outputs = {"sen": vs, "ref": vr}
    gains = {name: noise.g_lf(t, outputs[name], first, second, STEP, signs[name]) for name in CHANNELS}

    def dout(span):
        return ratio(window_mean(t, vs, *span), window_mean(t, vr, *span))

    low, high = dout(first), dout(third)
    return {"g_lf": gains, "dout": low, "sensitivity": noise.amplitude_sensitivity(low, high, AMPLITUDE_STEP)}


def clocked(folder, text, found, state):
    """clocked_figures of the clocked deck on this case's coil fundamentals."""
    times = clocked_times(state["f_exc"])
    params = {"fexc": f"{state['f_exc']:.9e}", "vstep": f"{STEP:g}", "ka": f"{AMPLITUDE_STEP:g}",
              **{name: f"{value:.9e}" for name, value in zip(("t1", "t2", "t3"), times)},
              **{name: f"{value:.6e}" for name, value in noise.drive(state).items()}}
    run(folder, "Rovant noise: both channels clocked on driven coil nodes", "benches/noise_clocked.sp", params, text)
    t, columns = read_table(os.path.join(folder, "clocked.txt"), ("vs", "vr"))
    return clocked_figures(t, columns["vs"], columns["vr"], times, {name: found[name]["sign"] for name in CHANNELS})


def sweep_frequency(f_exc):
    """The held-phase sweep's f_exc: ngspice passes six digits into a control command, so a grid that it keeps."""
    return round(f_exc / SWEEP_GRID) * SWEEP_GRID


def channel_noise(folder, name, f_sweep, gain_lf, after, ota):
    """One channel's sources, parts and mean transimpedance from the held-phase deck's files: one baseband run
    with the mixer open, serving both phases, and each phase's run through the mixer."""
    baseband = noise.read_named_table(os.path.join(folder, f"{name}_bb.txt"))
    mixer, zt = [], []
    for phase in (1, 2):
        mixer.append(noise.read_named_table(os.path.join(folder, f"{name}_isw_{phase}.txt")))
        _, z = read_table(os.path.join(folder, f"{name}_zt_{phase}.txt"), ("zt",))
        zt.append(float(z["zt"][0]))
    sources = noise.channel_sources([baseband, baseband], mixer, zt, f_sweep, HARMONICS, gain_lf, after, ota)
    return {"sources": sources, "zt": sum(zt) / len(zt), **noise.parts(sources)}


def held(folder, text, found, state, dl_nh, gains):
    """Every channel's channel_noise from the held-phase deck at this case."""
    f_sweep = sweep_frequency(state["f_exc"])
    run(folder, f"Rovant noise: held phases, dL = {dl_nh:g} nH", "benches/noise_held.sp",
        {"dl": f"{dl_nh * 1e-9:.6e}", "cm": f"{state['common_mode']:.6e}", "fsweep": f"{f_sweep:.6e}"}, text)
    return {name: channel_noise(folder, name, f_sweep, gains[name], found[name]["after"], found[name]["ota"])
            for name in CHANNELS}


def tail_figures(log, path):
    """osc_lc's tail current, its relative noise over the band, and its drain voltage, from the tail deck's log
    and noise table."""
    itail, iref, vtail, margin = require(read_figures(log), "itail_dc", "iref_dc", "vtail", "vds_margin")
    if not abs(itail) > 1e-6 or not 0 < abs(iref) < 0.1 * abs(itail):
        raise MeasurementError(f"tail current {itail * 1e6:g} uA with {iref * 1e6:g} uA in its mirror's reference: "
                               "the oscillator is off or its bias is not a mirror")
    f, columns = noise.read_named_table(path)
    if "onoise_spectrum" not in columns:
        raise MeasurementError("no onoise_spectrum in the tail current's noise output")
    power = noise.integrate(f, columns["onoise_spectrum"] ** 2)
    return {"current": abs(itail), "relative": math.sqrt(power) / abs(itail), "reference": abs(iref) / abs(itail),
            "vtail": vtail, "margin": margin}


def tail_noise(folder, state):
    """tail_figures of the tail deck at the running tank's tail bias of this case."""
    log = run(folder, "Rovant noise: oscillator tail current noise", "benches/noise_osc.sp",
              {"cm": f"{state['common_mode']:.6e}", "asen": f"{state['amp_sen']:.6e}",
               "aref": f"{state['amp_ref']:.6e}"})
    return tail_figures(log, os.path.join(folder, "tail.txt"))


def source_lines(name, case, sources):
    out = [f"noise: {TITLES[name]} channel, {case}: the {LISTED} largest of {len(sources)} sources, uV rms at the "
           "output over 10 Hz-2 kHz (estimate)"]
    for source in noise.rank(sources, LISTED):
        folded = f"folded {1e6 * math.sqrt(source['folded']):.3g}"
        if source["where"] == "after":
            raised = " with G_lf" if source["extra"] > 0 else ""
            parts = f"baseband {1e6 * math.sqrt(source['held'] + source['extra']):.4g}{raised}, {folded}"
        else:
            parts = folded
        out.append(f"noise:   {1e6 * math.sqrt(source['power']):8.4g} uV  {source['path']}  {source['kind']}  "
                   f"{source['where']} the mixer ({parts})")
    return out


def main():
    folder = bench.setting("DIR")
    netlist = bench.setting("NETLIST")
    cells(netlist)
    text, found, loads, totals = channels(netlist)

    states = {case: whole_circuit(os.path.join(folder, f"tank_{case}"), dl) for case, dl in CASES}
    slope = noise.ratio_slope(states["d0"]["dout"], states["d1"]["dout"], CASES[1][1] - CASES[0][1])
    runs = {case: clocked(os.path.join(folder, f"clocked_{case}"), text, found, states[case]) for case, _ in CASES}
    noises = {case: held(os.path.join(folder, f"held_{case}"), text, found, states[case], dl, runs[case]["g_lf"])
              for case, dl in CASES}
    tail = tail_noise(os.path.join(folder, "osc"), states["d0"])

    res, am, entered = {}, {}, {}
    for case, _ in CASES:
        state, parts = states[case], noises[case]
        channel_only = noise.case_resolution_ph(parts["sen"]["power"], parts["ref"]["power"], state["dout"],
                                                state["vo_ref"], slope)
        am[case] = noise.amplitude_noise_ph(runs[case]["sensitivity"], tail["relative"], slope)
        res[f"res_{case}_ph"], entered[case] = noise.with_amplitude_noise(channel_only, am[case])
    name, worst = noise.worst(res)

    print("noise: an estimate. .noise of both channels on a passive tank, at baseband with the mixers open and "
          "through the mixers with each phase held, each source folded by where it enters: after the "
          "mixer (the tia) at baseband, the OTA's (ota_core, ota_cmfb) raised to G_lf; before it (the summing node, "
          "the mixer, the tank) only through the current into the mixer at the odd harmonics of f_exc, to the "
          f"{HARMONICS}th. G_lf and D_out against amplitude from a clocked run of both channels with ideal clocks on "
          "each case's coil fundamentals; signal and gain from a run of the whole front end at each case's dL "
          f"(schematic oscillator, comparator, bias and reference channel; extracted {DRAWN})")
    print(f"noise: the held-phase and clocked runs use the schematic {DRAWN} with the capacitance of its extraction "
          f"added (that to nets inside its cells taken to VSS): {listed(loads)}")
    for case, dl in CASES:
        s, r = states[case], runs[case]
        print(f"noise: {case}, dL = {dl:g} nH: tank {s['amplitude']:.4g} V differential peak (LSEN {s['amp_sen']:.4g}, "
              f"LREF {s['amp_ref']:.4g} V), {s['f_exc'] * 1e-6:.5g} MHz, common mode {s['common_mode']:.4g} V; "
              f"Vo,sen {s['vo_sen'] * 1e3:.4g} mV, Vo,ref {s['vo_ref'] * 1e3:.4g} mV, D_out {s['dout']:.5g} (whole "
              f"circuit), {r['dout']:.5g} (clocked channels); G_lf {r['g_lf']['sen']:.4g} (sensor), "
              f"{r['g_lf']['ref']:.4g} (reference); D_out per ln A {r['sensitivity']:+.4g}")
    for case, _ in CASES:
        for channel in CHANNELS:
            for line in source_lines(channel, case, noises[case][channel]["sources"]):
                print(line)
    print(f"noise: oscillator tail {tail['current'] * 1e6:.4g} uA with {tail['relative'] * 1e6:.4g} ppm rms over the "
          f"band (osc_lc's VSS pin, {100 * tail['reference']:.3g}% of it the mirror's reference, at the running tank's "
          f"tail bias: drain {tail['vtail']:.4g} V here, "
          f"{states['d0']['tail']:.4g} V mean in the d0 run, {tail['margin']:.3g} V over V_dsat); the amplitude "
          "taken to follow the tail current in proportion")
    for case, _ in CASES:
        print(f"noise: oscillator amplitude noise at {case}: {am[case]:.3g} pH, "
              + ("more than a tenth of the channels' estimate: added" if entered[case]
                 else "under a tenth of the channels' estimate: not added"))
    print(f"noise: worst case {name}")

    d0, s0 = states["d0"], noises["d0"]["sen"]
    figures = {"res_ph": worst, "g_lf": runs["d0"]["g_lf"]["sen"], **res,
               "g_lf_d1": runs["d1"]["g_lf"]["sen"], "g_lf_ref": runs["d0"]["g_lf"]["ref"],
               "g_lf_ref_d1": runs["d1"]["g_lf"]["ref"],
               "gain_mv_per_nh": 1e3 * abs(d0["vo_ref"]) * slope,
               "gain_d1_mv_per_nh": 1e3 * abs(states["d1"]["vo_ref"]) * slope,
               "dout_slope_per_nh": slope}
    for case, _ in CASES:
        s = states[case]
        figures.update({f"amp_{case}_v": s["amplitude"], f"amp_sen_{case}_v": s["amp_sen"],
                        f"amp_ref_{case}_v": s["amp_ref"], f"f_exc_{case}_mhz": s["f_exc"] * 1e-6,
                        f"tank_cm_{case}_v": s["common_mode"], f"dout_{case}": s["dout"],
                        f"dout_per_amp_{case}": runs[case]["sensitivity"], f"osc_am_{case}_ph": am[case]})
        for channel in CHANNELS:
            figures[f"{channel}_{case}_uv"] = 1e6 * math.sqrt(noises[case][channel]["power"])
    figures.update({"osc_am_ph": max(am.values()), "osc_tail_ua": tail["current"] * 1e6,
                    "osc_am_ppm": tail["relative"] * 1e6, "zt_kohm": s0["zt"] * 1e-3,
                    "sen_held_uv": 1e6 * math.sqrt(s0["held"]), "sen_ota_extra_uv": 1e6 * math.sqrt(s0["extra"]),
                    "sen_folded_uv": 1e6 * math.sqrt(s0["folded"])})
    for net in LOADED_NETS:
        figures[f"pex_{net.lower()}_ff"] = totals[net.lower()] * 1e15
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    run_command("noise", main)
