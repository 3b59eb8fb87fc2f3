"""Parameters of the Verilog-A model from block runs, and the figures of its benches.

Phasors follow v(t) = Re(V e^(jwt)), peak amplitudes. The demodulated output of a channel whose clock has the
fundamental phasor P is (2/pi) R_f Re(I e^(-j arg P)); the sensor mixer's outputs are crossed, so its sign is
negative.
"""

import math
import re

import numpy as np

from rovant import bench
from rovant.ngspice import MeasurementError, spice_number

CODES = 64
BITS = 6


def phasor(t, v, frequency, start, stop):
    """Peak phasor of v at frequency over [start, stop], trapezoidal on the run's own time steps.

    The window is cut to a whole number of periods ending at stop.
    """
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
    product = vw * np.exp(-2j * math.pi * frequency * tw)
    return complex(2.0 * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(tw)) / (stop - start))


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


def expand(y, vlim):
    """x from y = V_lim tanh(x / V_lim); an output at or past V_lim is an error."""
    if abs(y) >= vlim:
        raise MeasurementError(f"output {y:g} V at or past V_lim {vlim:g} V")
    return vlim * math.atanh(y / vlim)


VLIM_LINEAR = 100.0


def fit_sensor(runs, rf):
    """Complex g_s, V_lim and the channel's own offset from runs at one code.

    runs: list of (U, y), U = jw C_in (V_sen + rho V_ref) in A (peak phasor), y the output mean in V, with the
    clock phase already taken out of U (U e^(-j arg P)). Needs at least four runs, two of them in quadrature.
    The model is y = V_lim tanh(x / V_lim) + V_os with x = -(2/pi) R_f Re(U g); the fit takes tanh to its cubic
    term. A fit that shows no compression or an expansion gives V_lim = VLIM_LINEAR.
    """
    if len(runs) < 4:
        raise MeasurementError(f"{len(runs)} sensor runs: the fit needs four")
    u = np.array([run[0] for run in runs], complex)
    y = np.array([run[1] for run in runs], float)
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise MeasurementError("a sensor run gave a value that is not finite")
    scale = -2.0 / math.pi * rf

    def residual(p):
        g = complex(p[0], p[1])
        x = scale * (u * g).real
        return x - p[3] * x ** 3 / 3.0 + p[2] - y

    # linear start, then Gauss-Newton on (Re g, Im g, V_os, 1/V_lim^2)
    columns = np.column_stack([scale * u.real, -scale * u.imag, np.ones(len(runs))])
    if np.linalg.matrix_rank(columns / np.maximum(np.abs(columns).max(axis=0), 1e-300)) < 3:
        raise MeasurementError("the sensor runs do not span both phases of g_s")
    start, *_ = np.linalg.lstsq(columns, y, rcond=None)
    p = np.array([start[0], start[1], start[2], 0.0])
    for _ in range(50):
        r = residual(p)
        jacobian = np.empty((len(runs), 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jacobian[:, k] = (residual(p + step) - r) / step[k]
        delta, *_ = np.linalg.lstsq(jacobian, -r, rcond=None)
        p = p + delta
        if np.all(np.abs(delta) <= 1e-12 + 1e-9 * np.abs(p)):
            break
    vlim = 1.0 / math.sqrt(p[3]) if p[3] > 1.0 / VLIM_LINEAR ** 2 else VLIM_LINEAR
    return complex(p[0], p[1]), vlim, float(p[2]), float(np.max(np.abs(residual(p))))


def common_mode_admittance(voltages, currents):
    """Y in I_sen + I_ref = Y (V_sen + V_ref) + c, a complex least-squares line over the segments; (Y, worst miss)."""
    v = np.asarray(voltages, complex)
    i = np.asarray(currents, complex)
    if v.shape != i.shape or len(v) < 3 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasurementError(f"the common-mode fit needs three or more matching finite points, got {v.shape}")
    if np.ptp(np.abs(v)) < 1e-3 * np.max(np.abs(v)):
        raise MeasurementError("the segments do not move the tank's common mode")
    columns = np.column_stack([v, np.ones(len(v))])
    solution, *_ = np.linalg.lstsq(columns, i, rcond=None)
    return complex(solution[0]), float(np.max(np.abs(columns @ solution - i)))


def code_scale(u, y, g32, vlim, offset, rf):
    """|g_s(code)| / |g_s(32)| from one in-phase run at another code."""
    x32 = -2.0 / math.pi * rf * (u * g32).real
    if abs(x32) < 1e-3:
        raise MeasurementError(f"the run at this code gives {x32 * 1e3:.3f} mV: no signal to scale")
    return expand(y - offset, vlim) / x32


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
