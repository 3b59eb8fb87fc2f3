"""The Verilog-A model at one corner, its parameters from block runs at that corner.

usage: model.py inl | check

inl: the model over dL = -10..+10 nH in 41 points at code 32, INL against the end-point line (inl_pct); its
channel run holds the five segments at code 32 alone, since g_s's slope over codes does not act there.
check: the model against the transistors on D_out at dL = +5 nH and code 32 (err_pct); the model's V_os comes
from a separate transistor run at dL = 0 and code 32. Its channel run holds all seven segments, so it also gives
g_s's slope over codes. Two more transistor runs at -10 and +10 nH give the transistors' INL against the end-point
line (inl_transistors_pct), printed beside the model's at the same three points.

Both take the tank from short runs of the whole front end at dL = -10, 0 and +10 nH: its amplitude and frequency,
its common-mode load, the clock's angle and the harmonics at each coil node and of the clock; and each channel's
share at the harmonics from a held-phase AC run.
"""

import cmath
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, dout, model, tank  # noqa: E402
from rovant.ngspice import MeasurementError, read_table, run_command  # noqa: E402

LREF = 100e-9
RCOIL = 1.571
CIN = 1.0e-12
CREF = 0.300e-12
RF = 60e3
RF_REF = RF / 3
CF = 2.4e-12
NOMINAL = 32

# segments of the channel run: (code, in-phase step, quadrature step) of the sensor drive, in parts of the
# coil amplitude (0.1 is a full-scale signal, 10 nH), and the end of each; the deck's drive changes there.
# Codes 8 and 56 sit at the ends so that the array moves by 24 codes at a time; in-phase steps of both signs and
# two sizes separate the channel's even-order term from its compression and offset
SEGMENTS = [(8, 0.1, 0.0), (32, 0.1, 0.0), (32, 0.05, 0.0), (32, 0.0, 0.1), (32, -0.1, 0.0), (56, 0.1, 0.0),
            (32, -0.05, 0.0)]
SEGMENT_ENDS = [4.5e-6, 6.5e-6, 8.5e-6, 10.5e-6, 12.5e-6, 14.5e-6, 16.5e-6]
# the INL's run: the code-32 segments in the same order, the first from power-up, and the run ends after them
CENTRE_SEGMENTS = [segment for segment in SEGMENTS if segment[0] == NOMINAL]
WINDOW = 0.5e-6
CHANNEL_COLUMNS = ("vosp", "vosn", "vorp", "vorn", "lsen", "lref", "ph1", "ph2", "isen", "iref")
# the tank runs: the sensor coil's displacement in nH, the ends and the centre of the INL's sweep
ENDS = (-10, 0, 10)
TANK_DISPLACEMENTS = ENDS
# model_check's transistor runs: V_os at 0, the agreement at +5, the transistors' INL at the ends and 0
CHECK_DISPLACEMENTS = (-10, 0, 5, 10)
TANK_WINDOW = 1e-6


def tank_run(folder, dl_nh):
    """One tank run of the whole front end at dl_nh and code 32: (frequency, tank_harmonics)."""
    body = bench.deck_body("benches/model_tank.sp")
    params = {"dl": f"{dl_nh * 1e-9:.6e}", "lmis": 0, "code": NOMINAL}
    bench.run(bench.compose("Rovant model runs: tank", body, params), folder)
    t, columns = read_table(os.path.join(folder, "tank.txt"), ("lsen", "lref", "ph1", "ph2"))
    frequency = dout.frequency(t, columns["lsen"] - columns["lref"])
    stop = t[-1]
    found = model.tank_harmonics(t, columns["lsen"], columns["lref"], columns["ph1"] - columns["ph2"], frequency,
                                 stop - TANK_WINDOW, stop)
    return frequency, found


def tanks(folder):
    """The tank runs at TANK_DISPLACEMENTS, side by side: {dl_nh: (frequency, tank_harmonics)}."""
    with ThreadPoolExecutor(max_workers=len(TANK_DISPLACEMENTS)) as pool:
        found = pool.map(lambda dl: tank_run(os.path.join(folder, f"tank{dl:+d}"), dl), TANK_DISPLACEMENTS)
        return dict(zip(TANK_DISPLACEMENTS, found))


def shares(folder, frequency):
    """Each channel's share at the harmonics against its share at f_exc, from a held-phase AC run."""
    body = bench.deck_body("benches/model_share.sp")
    log = bench.run(bench.compose("Rovant model runs: shares", body, {"fexc": f"{frequency:.6e}"}), folder)
    return model.share_table(log)


def tank_capacitance(folder, frequency):
    """Capacitance from each tank node to ground on chip: the netlist's capacitors on LSEN and LREF, in an AC run."""
    texts = []
    for path in (os.path.join(bench.ROOT, "build/xschem/levels.spice"), bench.setting("NETLIST")):
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise MeasurementError(f"can't read the netlist {path}: {error.strerror}") from None
    lines = tank.deck_lines(tank.node_capacitors(tank.subckts("\n".join(texts))))
    body = "\n".join(["vsen lsen 0 dc 0 ac 1", "vref lref 0 dc 0 ac 1"] + lines + [
        ".control", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
        f"let cses = -imag(i(vsen))/(2*pi*{frequency:.6e})", f"let cser = -imag(i(vref))/(2*pi*{frequency:.6e})",
        'echo "cses = $&cses"', 'echo "cser = $&cser"', ".endc"]) + "\n"
    log = bench.run(bench.compose("Rovant model runs: tank capacitance", body, {}), folder)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("cses", "cser") and words[1] == "=":
            found[words[0]] = float(words[2])
    if set(found) != {"cses", "cser"} or not all(1e-13 < value < 1e-11 for value in found.values()):
        raise MeasurementError(f"the tank capacitance run gave {found} ({folder})")
    return found["cses"], found["cser"]


def channels(folder, drives, frequency, amplitude):
    """The front end on driven coil nodes, one segment a drive; returns each segment's phasors and output means.

    drives: (code, sensor in-phase amplitude, sensor quadrature amplitude) a segment; the reference coil node
    swings at amplitude throughout.
    """
    if not 0 < len(drives) <= len(SEGMENT_ENDS):
        raise MeasurementError(f"{len(drives)} drives for a deck of {len(SEGMENT_ENDS)} segments")
    params = {"fexc": f"{frequency:.6e}", "aref": f"{amplitude:.6e}"}
    for index, (code, asen, aquad) in enumerate(drives):
        params.update({f"code{index}": code, f"as{index}": f"{asen:.6e}", f"aq{index}": f"{aquad:.6e}"})
    body = bench.deck_body("benches/model_channels.sp")
    if len(drives) < len(SEGMENT_ENDS):
        body = model.cut_transient(body, SEGMENT_ENDS[len(drives) - 1])
    bench.run(bench.compose("Rovant model runs: channels", body, params), folder)
    t, c = read_table(os.path.join(folder, "channels.txt"), CHANNEL_COLUMNS)
    segments = []
    for (code, _, _), stop in zip(drives, SEGMENT_ENDS):
        # whole periods, so that the ripple at 2 f_exc leaves nothing in the output means
        start = stop - math.floor(WINDOW * frequency) / frequency

        def ph(v):
            return model.phasor(t, v, frequency, start, stop)

        segments.append({
            "code": code, "vsen": ph(c["lsen"]), "vref": ph(c["lref"]), "clock": ph(c["ph1"] - c["ph2"]),
            # the sources' currents flow out of the coil nodes
            "isen": -ph(c["isen"]), "iref": -ph(c["iref"]),
            "ysen": dout.window_mean(t, c["vosp"] - c["vosn"], start, stop),
            "yref": dout.window_mean(t, c["vorp"] - c["vorn"], start, stop),
        })
    return segments


def parameters(folder, segments):
    """The model's parameters at this corner, from the tank, array, share and channel runs and the netlist's
    capacitors.

    segments: those of the channel run; g_s's slope over codes (gs_lin, gs_quad) needs codes 8 and 56 among them,
    and is left at the model's default without them.
    """
    runs_of_tank = tanks(folder)
    frequency, centre_tank = runs_of_tank[0]
    amplitude = abs(centre_tank["vsen"][1] - centre_tank["vref"][1])
    omega = 2 * math.pi * frequency
    rho = model.array(os.path.join(folder, "array"))
    rho_base, rho_weights, rho_miss = model.rho_bits(rho)
    share_sen, share_ref = shares(os.path.join(folder, "shares"), frequency)

    coil = amplitude / 2
    drives = [(code, coil * (rho[code].real + step), coil * quad) for code, step, quad in segments]
    runs = channels(os.path.join(folder, "channels"), drives, frequency, coil)
    for run in runs:
        clock = run["clock"] / abs(run["clock"])
        run["u"] = 1j * omega * CIN * (run["vsen"] + rho[run["code"]] * run["vref"]) / clock
        run["u_ref"] = 1j * omega * CREF * run["vref"] / clock
        run["theta"] = cmath.phase(1j * run["vref"] / clock)

    centre = [(run["u"], run["ysen"]) for run in runs if run["code"] == NOMINAL]
    g_sen, vlim, offset, k2, residual = model.fit_sensor(centre, RF)
    scales = {run["code"]: model.code_scale(run["u"], run["ysen"], g_sen, vlim, offset, RF, k2)
              for run in runs if run["code"] != NOMINAL}

    # the reference channel: the same mixer and TIA, so g_r takes g_s's phase; its own offset stays in |g_r|
    turn = g_sen / abs(g_sen)
    g_ref = [model.expand(run["yref"], vlim, k2) / (2 / math.pi * RF_REF * (run["u_ref"] * turn).real)
             for run in runs]
    g_ref_mean = float(np.mean(g_ref)) * turn

    cses, cser = tank_capacitance(os.path.join(folder, "tank_capacitance"), frequency)

    # the tank's common-mode load, the oscillator's, beyond those capacitors: from the tank oscillating at the two
    # ends, where the sensor's signal is its common mode
    loads = [model.common_mode_load(found["vsen"][1] / found["vref"][1], 2 * math.pi * f, LREF + dl * 1e-9, LREF,
                                    RCOIL, cses, cser) for dl, (f, found) in runs_of_tank.items() if dl != 0]
    ycm = complex(np.mean(loads))

    # the clock's angle and the harmonics against the sensor coil's displacement, quadratics through the tank runs
    lags = [runs_of_tank[dl][1]["lag"] for dl in TANK_DISPLACEMENTS]
    _, theta1, theta2 = model.quadratic(*lags)
    outputs = [model.harmonic_outputs(found, 2 * math.pi * f, g_sen, g_ref_mean, share_sen, share_ref, CIN, CREF,
                                      RF, RF_REF) for f, found in (runs_of_tank[dl] for dl in TANK_DISPLACEMENTS)]

    params = {
        "lref": LREF, "rcoil": RCOIL, "fexc": frequency, "amp": amplitude, "cses": cses, "cser": cser,
        "ycm_re": ycm.real, "ycm_im": ycm.imag, "cin": CIN, "cref": CREF,
        "rho_re": rho_base.real, "rho_im": rho_base.imag,
        "gs_re": g_sen.real, "gs_im": g_sen.imag,
        "gr_re": g_ref_mean.real, "gr_im": g_ref_mean.imag,
        "theta": float(np.mean([run["theta"] for run in runs])), "theta1": theta1, "theta2": theta2,
        "rf": RF, "rfref": RF_REF, "cf": CF, "vlim": vlim, "k2": k2, "vdd": float(bench.setting("VDD")),
    }
    for name, index, part in (("hs", 0, None), ("hr_re", 1, "real"), ("hr_im", 1, "imag"), ("hf", 2, None)):
        values = [getattr(out[index], part) if part else out[index] for out in outputs]
        for power, value in enumerate(model.quadratic(*values)):
            params[name.replace("_", f"{power}_", 1) if "_" in name else f"{name}{power}"] = value
    if scales:
        params["gs_lin"], params["gs_quad"] = model.code_polynomial(scales[8], scales[56])
    for bit, weight in zip(range(5, -1, -1), rho_weights):
        params[f"rho{bit}_re"] = weight.real
        params[f"rho{bit}_im"] = weight.imag
    notes = {"rho_bit_miss_lsb": rho_miss / abs(rho_weights[-1]), "fit_residual_mv": residual * 1e3,
             "channel_offset_mv": offset * 1e3, "common_mode_load_spread_ms": abs(loads[0] - loads[1]) * 1e3,
             "g_ref_spread_pct": 100 * float(np.ptp(g_ref) / np.mean(g_ref))}
    return params, notes


def transistors(folder, dl):
    """Vo,sen and D_out of the whole front end at dl, code 32, coils matched."""
    figures = dout.whole_circuit(folder, dl, 0.0, NOMINAL)
    return figures["vo_sen_mv"] * 1e-3, figures["dout"]


def report(params, notes):
    for name, value in params.items():
        print(f"model parameter {name} = {value:.6g}")
    for name, value in notes.items():
        print(f"{name} = {value:.6g}")


def main():
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in ("inl", "check"):
        raise MeasurementError("usage: model.py inl | check")
    folder = bench.setting("DIR")
    if mode == "inl":
        params, notes = parameters(folder, CENTRE_SEGMENTS)
        report(params, notes)
        sweep = list(np.linspace(-10, 10, 41))
        dl, vo_sen, vo_ref = model.run(os.path.join(folder, "model"), params, sweep)
        print(f"inl_pct = {model.inl_pct(dl, vo_sen / vo_ref):.6g}")
        return

    # the transistor runs need nothing from the model's block runs, so they all go out together: this bench starts in
    # the sign-off's last wave and would otherwise end alone on the machine
    with ThreadPoolExecutor(max_workers=len(CHECK_DISPLACEMENTS)) as pool:
        pending = {dl: pool.submit(transistors, os.path.join(folder, f"dl{dl:+d}"), dl * 1e-9)
                   for dl in CHECK_DISPLACEMENTS}
        params, notes = parameters(folder, SEGMENTS)
        measured = {dl: run.result() for dl, run in pending.items()}
    report(params, notes)

    vo_sen0, dout0 = measured[0]
    dout5 = measured[5][1]
    _, model_sen0, _ = model.run(os.path.join(folder, "model_dl0"), params, [0.0])
    params["vos_sen"] = vo_sen0 - float(model_sen0[0])
    _, vo_sen5, vo_ref5 = model.run(os.path.join(folder, "model_dl5"), params, [5.0])
    model_dout = float(vo_sen5[0] / vo_ref5[0])
    print(f"vos_sen_mv = {params['vos_sen'] * 1e3:.6g} (transistors at dL = 0, code 32: D_out {dout0:.6g})")
    print(f"dout_model = {model_dout:.6g}")
    print(f"dout_transistors = {dout5:.6g}")
    print(f"err_pct = {model.agreement_pct(model_dout, dout5):.6g}")

    # the transistors' own INL against the end-point line, and the model's at the same three points
    for dl in ENDS:
        print(f"dout_transistors_{'m' if dl < 0 else 'p'}{abs(dl)} = {measured[dl][1]:.6g}")
    print(f"inl_transistors_pct = {model.inl_pct(ENDS, [measured[dl][1] for dl in ENDS]):.6g}")
    _, model_sen, model_ref = model.run(os.path.join(folder, "model_ends"), params, list(ENDS))
    print(f"inl_model_ends_pct = {model.inl_pct(ENDS, model_sen / model_ref):.6g}")


if __name__ == "__main__":
    run_command("model", main)
