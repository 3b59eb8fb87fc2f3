"""Parameters of the Verilog-A model from block runs, and the figures of its benches.

Phasors follow v(t) = Re(V e^(jwt)), peak amplitudes. The demodulated output of a channel whose clock has the
fundamental phasor P is (2/pi) R_f Re(I e^(-j arg P)); the sensor mixer's outputs are crossed, so its sign is
negative.
"""

import cmath
import math
import re

import numpy as np

from rovant import bench
from rovant.ngspice import MeasurementError, spice_number

CODES = 64
BITS = 6


def periods_window(t, v, frequency, start, stop):
    """(periods, time, value) of v over a whole number of periods ending at stop, the ends interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasurementError(f"window {start:g}..{stop:g} s holds no whole period at {frequency:g} Hz")
    start = stop - periods / frequency
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasurementError(f"window {start:g}..{stop:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return periods, tw, vw


def phasor(t, v, frequency, start, stop):
    """Peak phasor of v at frequency over [start, stop], on the run's own time steps.

    The window is cut to a whole number of periods ending at stop.
    """
    _, tw, vw = periods_window(t, v, frequency, start, stop)
    start = tw[0]
    # v is taken as linear between the run's points and each piece integrated exactly: a trapezoid on the uneven
    # steps leaks the fundamental into the small harmonics
    w = 2 * math.pi * frequency
    width = np.diff(tw)
    slope = np.diff(vw) / width
    e0 = np.exp(-1j * w * tw[:-1])
    e1 = np.exp(-1j * w * tw[1:])
    pieces = vw[:-1] * (e1 - e0) / (-1j * w) + slope * (width * e1 / (-1j * w) + (e1 - e0) / (w * w))
    return complex(2.0 * np.sum(pieces) / (stop - start))


def rho_bits(rho):
    """Fit rho(code) = rho_0 + sum b_k rho_k over the 64 codes (complex); returns (rho_0, [rho_5..rho_0], worst miss).

    rho holds C_drr(code)/C_in for codes 0..63 as the sensor channel sees it.
    """
    rho = np.asarray(rho, complex)
    if rho.shape != (CODES,) or not np.all(np.isfinite(rho)):
        raise MeasurementError(f"rho needs {CODES} finite values, got shape {rho.shape}")
    codes = np.arange(CODES)
    matrix = np.column_stack([np.ones(CODES)] + [(codes >> bit) & 1 for bit in range(BITS - 1, -1, -1)])
    solution, *_ = np.linalg.lstsq(matrix.astype(complex), rho, rcond=None)
    miss = float(np.max(np.abs(matrix @ solution - rho)))
    return complex(solution[0]), [complex(value) for value in solution[1:]], miss


def demodulated(current, clock):
    """(2/pi) Re(I e^(-j arg P)): the mean of a current switched by a clock whose fundamental is P."""
    if abs(clock) == 0:
        raise MeasurementError("the clock has no fundamental")
    return 2.0 / math.pi * (current * np.conj(clock) / abs(clock)).real


def expand(y, vlim, k2=0.0):
    """x from y = V_lim tanh(x / V_lim) + k2 x^2; an output at or past V_lim is an error."""
    x = y
    for _ in range(50):
        inner = y - k2 * x * x
        if abs(inner) >= vlim:
            raise MeasurementError(f"output {y:g} V at or past V_lim {vlim:g} V")
        x, last = vlim * math.atanh(inner / vlim), x
        if abs(x - last) <= 1e-15 + 1e-12 * abs(x):
            return x
    raise MeasurementError(f"output {y:g} V: no input found with V_lim {vlim:g} V and k2 {k2:g} /V")


VLIM_LINEAR = 100.0


def fit_sensor(runs, rf):
    """Complex g_s, V_lim, the channel's own offset and its even-order term k2 from runs at one code.

    runs: list of (U, y), U = jw C_in (V_sen + rho V_ref) in A (peak phasor), y the output mean in V, with the
    clock phase already taken out of U (U e^(-j arg P)). Needs at least five runs, two of them in quadrature and
    the in-phase ones at both signs. The model is y = V_lim tanh(x / V_lim) + k2 x^2 + V_os with
    x = -(2/pi) R_f Re(U g); the fit takes tanh to its cubic term. A fit that shows no compression or an
    expansion gives V_lim = VLIM_LINEAR. Returns (g, V_lim, V_os, k2, worst residual).
    """
    if len(runs) < 5:
        raise MeasurementError(f"{len(runs)} sensor runs: the fit needs five")
    u = np.array([run[0] for run in runs], complex)
    y = np.array([run[1] for run in runs], float)
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise MeasurementError("a sensor run gave a value that is not finite")
    scale = -2.0 / math.pi * rf

    def residual(p):
        g = complex(p[0], p[1])
        x = scale * (u * g).real
        return x - p[3] * x ** 3 / 3.0 + p[4] * x ** 2 + p[2] - y

    # linear start, then Gauss-Newton on (Re g, Im g, V_os, 1/V_lim^2, k2)
    columns = np.column_stack([scale * u.real, -scale * u.imag, np.ones(len(runs))])
    if np.linalg.matrix_rank(columns / np.maximum(np.abs(columns).max(axis=0), 1e-300)) < 3:
        raise MeasurementError("the sensor runs do not span both phases of g_s")
    start, *_ = np.linalg.lstsq(columns, y, rcond=None)
    p = np.array([start[0], start[1], start[2], 0.0, 0.0])
    for _ in range(50):
        r = residual(p)
        jacobian = np.empty((len(runs), 5))
        for k in range(5):
            step = np.zeros(5)
            step[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jacobian[:, k] = (residual(p + step) - r) / step[k]
        if np.linalg.matrix_rank(jacobian / np.maximum(np.abs(jacobian).max(axis=0), 1e-300)) < 5:
            raise MeasurementError("the sensor runs can't separate the even-order term from compression and offset")
        delta, *_ = np.linalg.lstsq(jacobian, -r, rcond=None)
        p = p + delta
        if np.all(np.abs(delta) <= 1e-12 + 1e-9 * np.abs(p)):
            break
    vlim = 1.0 / math.sqrt(p[3]) if p[3] > 1.0 / VLIM_LINEAR ** 2 else VLIM_LINEAR
    return complex(p[0], p[1]), vlim, float(p[2]), float(p[4]), float(np.max(np.abs(residual(p))))


def square_phasor(t, v, frequency, start, stop, harmonic=1):
    """Peak phasor at harmonic x frequency of the clock sign(v), over a whole number of periods ending at stop.

    The clock is taken as +-1 between v's zero crossings, each placed by linear interpolation, so that its edges
    fall where the run put them and not on the time steps.
    """
    periods, tw, vw = periods_window(t, v, frequency, start, stop)
    start = tw[0]
    sign = np.where(vw >= 0, 1.0, -1.0)
    flips = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(flips) < 2 * periods:
        raise MeasurementError(f"{len(flips)} clock edges in {periods} periods")
    edges = tw[flips] - vw[flips] * (tw[flips + 1] - tw[flips]) / (vw[flips + 1] - vw[flips])
    bounds = np.concatenate(([start], edges, [stop]))
    levels = np.concatenate(([sign[0]], sign[flips + 1]))
    w = 2 * math.pi * frequency * harmonic
    pieces = levels * (np.exp(-1j * w * bounds[1:]) - np.exp(-1j * w * bounds[:-1])) / (-1j * w)
    return complex(2.0 * np.sum(pieces) / (stop - start))


def tank_harmonics(t, vsen, vref, clock, frequency, start, stop, harmonics=9):
    """Coil node and clock phasors at harmonics 1..harmonics, each h-th referred to h times V_LREF's phase.

    clock: PH1 - PH2, whose sign is the mixers' switching. Returns {"vsen": [...], "vref": [...], "clock": [...],
    "lag": the clock's fundamental lag behind j V_LREF in rad}, lists indexed by harmonic (index 0 unused).
    """
    # whole periods of the fundamental, so that it leaks into no harmonic's phasor
    start = periods_window(t, vref, frequency, start, stop)[1][0]
    turn = phasor(t, vref, frequency, start, stop)
    if abs(turn) == 0:
        raise MeasurementError("the reference coil node does not swing")
    turn /= abs(turn)
    found = {"vsen": [0j], "vref": [0j], "clock": [0j]}
    for h in range(1, harmonics + 1):
        found["vsen"].append(phasor(t, vsen, h * frequency, start, stop) / turn ** h)
        found["vref"].append(phasor(t, vref, h * frequency, start, stop) / turn ** h)
        found["clock"].append(square_phasor(t, clock, frequency, start, stop, h) / turn ** h)
    found["lag"] = -cmath.phase(found["clock"][1] / (1j * found["vref"][1]))
    return found


def coil(w, inductance, resistance, capacitance):
    """A coil with its series resistance, and the node's capacitance to ground beside it: Z / (1 + jwCZ)."""
    z = resistance + 1j * w * inductance
    return z / (1 + 1j * w * capacitance * z)


def common_mode_load(ratio, w, lsen, lref, rcoil, cses, cser):
    """The tank's common-mode admittance y that gives V_LSEN / V_LREF = ratio in the model's tank.

    The model's tank: V_sen = P_s (i0 - y V_cm), V_ref = -P_r (i0 + y V_cm), V_cm = (V_sen + V_ref) / 2. With
    q = -ratio P_r / P_s and u = y V_cm / i0 = (1 - q) / (1 + q), y = 2u / (P_s - P_r - u (P_s + P_r)).
    """
    ps = coil(w, lsen, rcoil, cses)
    pr = coil(w, lref, rcoil, cser)
    q = -ratio * pr / ps
    if q == -1:
        raise MeasurementError(f"V_LSEN / V_LREF = {ratio}: the coils swing in phase")
    u = (1 - q) / (1 + q)
    den = ps - pr - u * (ps + pr)
    if abs(den) < 1e-12 * abs(ps):
        raise MeasurementError("equal coils give no common mode to fit the load on")
    return complex(2 * u / den)


def quadratic(low, centre, high):
    """(c0, c1, c2) of c0 + c1 x + c2 x^2 through the values at x = -1, 0 and +1."""
    values = (low, centre, high)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError(f"a value that is not finite among {values}")
    return centre, (high - low) / 2, (high + low) / 2 - centre


def harmonic_outputs(tank, w, gs, gr, share_sen, share_ref, cin, cref, rf, rfref, harmonics=range(2, 10)):
    """Each TIA's output in V from the tank's harmonics 2..9, as its mixer demodulates them.

    tank: one run's tank_harmonics. A harmonic current I_h at a summing node, switched by the clock whose h-th
    phasor is S_h (the square wave's fundamental scaled to 4/pi), gives the mean (1/2) Re(I_h conj(S_h)).
    Sensor node: jhw C_in (V_sen,h + rho V_ref,h) g_s k_s,h; reference node: jhw C_ref V_ref,h g_r k_r,h, where
    k_h is each channel's share at the harmonic against its share at f_exc. Returns (sensor part through LSEN,
    sensor part through LREF before rho, complex so that rho multiplies it, reference) in V.
    """
    clock1 = abs(tank["clock"][1])
    if clock1 == 0:
        raise MeasurementError("the clock has no fundamental")
    through_sen, through_ref, reference = 0.0, 0j, 0.0
    for h in harmonics:
        s = 4 / math.pi * tank["clock"][h] / clock1
        jw = 1j * h * w
        through_sen += -rf * 0.5 * (jw * cin * tank["vsen"][h] * gs * share_sen[h] * s.conjugate()).real
        through_ref += -rf * 0.5 * jw * cin * tank["vref"][h] * gs * share_sen[h] * s.conjugate()
        reference += rfref * 0.5 * (jw * cref * tank["vref"][h] * gr * share_ref[h] * s.conjugate()).real
    return through_sen, complex(through_ref), reference


_SHARE = re.compile(r"^share\s+(\d+)((?:\s+\S+){8})\s*$")


def share_table(log, harmonics=9):
    """Each channel's share at harmonics 1..harmonics against its share at f_exc, from the share run's lines.

    A line 'share H' gives V_S of the sensor and of the reference summing node with both switches open and with
    the mixer held (re, im of each); the share is 1 - V_S,held / V_S,open. Returns ({h: k_s,h}, {h: k_r,h}).
    """
    rows = {}
    for line in log.splitlines():
        match = _SHARE.match(line)
        if match:
            try:
                values = [float(field) for field in match.group(2).split()]
            except ValueError:
                raise MeasurementError(f"garbled share line: {line.strip()}") from None
            rows[int(match.group(1))] = values
    if sorted(rows) != list(range(1, harmonics + 1)):
        raise MeasurementError(f"the share run gave harmonics {sorted(rows)}, not 1..{harmonics}")
    shares = {}
    for h, (so_re, so_im, sh_re, sh_im, ro_re, ro_im, rh_re, rh_im) in rows.items():
        sopen, ropen = complex(so_re, so_im), complex(ro_re, ro_im)
        if sopen == 0 or ropen == 0:
            raise MeasurementError(f"a summing node does not move at harmonic {h} with the mixer open")
        shares[h] = (1 - complex(sh_re, sh_im) / sopen, 1 - complex(rh_re, rh_im) / ropen)
    return ({h: shares[h][0] / shares[1][0] for h in shares}, {h: shares[h][1] / shares[1][1] for h in shares})


def code_scale(u, y, g32, vlim, offset, rf, k2=0.0):
    """|g_s(code)| / |g_s(32)| from one in-phase run at another code."""
    x32 = -2.0 / math.pi * rf * (u * g32).real
    if abs(x32) < 1e-3:
        raise MeasurementError(f"the run at this code gives {x32 * 1e3:.3f} mV: no signal to scale")
    return expand(y - offset, vlim, k2) / x32


def code_polynomial(scale_low, scale_high, low=8, high=56, centre=32):
    """g_s(code) = g_s(32) (1 + a (code - 32) + b (code - 32)^2) through the scales at two codes."""
    if high - centre != centre - low:
        raise MeasurementError("the two codes must lie symmetric about the centre")
    half = centre - low
    return (scale_high - scale_low) / (2 * half), ((scale_high + scale_low) / 2 - 1) / half ** 2


def inl_pct(dl, dout, full_scale=1.0):
    """Largest deviation of D_out from the line through its end points, in % of full scale."""
    dl = np.asarray(dl, float)
    dout = np.asarray(dout, float)
    if dl.shape != dout.shape or len(dl) < 3:
        raise MeasurementError(f"INL needs matching sweeps of at least three points, got {dl.shape} and {dout.shape}")
    if not (np.all(np.isfinite(dl)) and np.all(np.isfinite(dout))):
        raise MeasurementError("the sweep holds a value that is not finite")
    order = np.argsort(dl)
    dl = dl[order]
    dout = dout[order]
    if dl[-1] == dl[0]:
        raise MeasurementError("the sweep has no span")
    line = dout[0] + (dout[-1] - dout[0]) * (dl - dl[0]) / (dl[-1] - dl[0])
    return float(100.0 * np.max(np.abs(dout - line)) / full_scale)


def agreement_pct(model, transistors):
    """(model - transistors) / transistors in %."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors == 0:
        raise MeasurementError(f"can't compare model {model} with transistors {transistors}")
    return 100.0 * (model - transistors) / transistors


_DEFAULT = re.compile(r"^\s*parameter real (\w+) = ([^ ;]+)")
_RHO = re.compile(r"^rho\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
_POINT = re.compile(r"^model\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def deck(params, sweep, code=32, lmis_nh=0.0):
    """The model alone: dl swept in nH over the list given, at one code and mismatch."""
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    lines = ["Rovant model: D_out over dL", f"vdl dl 0 {sweep[0]}", f"vlmis lmis 0 {lmis_nh}"]
    lines += [f"vt{bit} t{bit} 0 {params['vdd'] * value}" for bit, value in zip(range(5, -1, -1), bits)]
    lines.append("n1 dl lmis t5 t4 t3 t2 t1 t0 vos vor rovant")
    assignments = [f"{name}={value:.10g}" for name, value in params.items()]
    lines.append(".model rovant rovant_fe")
    lines += ["+ " + " ".join(assignments[k:k + 6]) for k in range(0, len(assignments), 6)]
    lines.append(".control")
    for value in sweep:
        lines.append(f"alter vdl dc = {value:.6g}")
        lines.append("op")
        lines.append(f'echo "model {value:.6g} $&v(vos) $&v(vor)"')
        lines.append("destroy")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def points(log, count):
    """(dl_nh, Vo,sen, Vo,ref) arrays from a model run's log; a point missing or garbled is an error."""
    rows = []
    for line in log.splitlines():
        match = _POINT.match(line)
        if match:
            try:
                rows.append(tuple(float(field) for field in match.groups()))
            except ValueError:
                raise MeasurementError(f"garbled model point: {line.strip()}") from None
    if len(rows) != count:
        raise MeasurementError(f"the model gave {len(rows)} points of {count}")
    return tuple(np.array(column) for column in zip(*rows))


def run(folder, params, sweep, code=32, lmis_nh=0.0):
    """(dl_nh, Vo,sen, Vo,ref) arrays of the model at the points of sweep (dl in nH)."""
    return points(bench.run(deck(params, sweep, code, lmis_nh), folder), len(sweep))


_TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(\s.*)?$", re.IGNORECASE)


def cut_transient(body, stop):
    """A deck body with its one transient ending at stop (s), so that the segments after it are not simulated.

    A body with no transient or more than one, or a stop after the deck's own, is an error.
    """
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if _TRAN.match(line)]
    if len(found) != 1:
        raise MeasurementError(f"the deck has {len(found)} transient lines, not one")
    head, own, tail = _TRAN.match(lines[found[0]]).groups()
    if not 0 < stop <= spice_number(own) * (1 + 1e-9):
        raise MeasurementError(f"a stop at {stop:g} s lies outside the deck's transient, which ends at {own}")
    lines[found[0]] = f"{head}{stop:.6g}{tail or ''}"
    return "\n".join(lines) + "\n"


def array(folder):
    """rho(code) = C_drr(code)/C_in as the sensor channel sees it, codes 0..63, from the AC run."""
    log = bench.run(bench.compose("Rovant model runs: array", bench.deck_body("benches/model_array.sp"), {}), folder)
    return rho_table(log)


def rho_table(log):
    """rho for codes 0..63 from the array run's 'rho CODE RE IM' lines; a code missing is an error."""
    rho = {}
    for line in log.splitlines():
        match = _RHO.match(line)
        if match:
            try:
                rho[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise MeasurementError(f"garbled array line: {line.strip()}") from None
    if sorted(rho) != list(range(CODES)):
        raise MeasurementError(f"the array run gave rho for {len(rho)} codes, not {CODES}")
    return np.array([rho[code] for code in range(CODES)])


def defaults(path):
    """The model's parameter defaults, read from its Verilog-A source."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read the model {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = _DEFAULT.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled default in {path}: {line.strip()}") from None
    if not values:
        raise MeasurementError(f"no parameter defaults in {path}")
    return values
