"""Resolution estimate: G_lf from a clocked transient, .noise with the mixer held in each phase, folded in Python.

The channels are built in the decks from the leaf cells in $SIGNOFF_NETLIST and the level subcircuits of the
schematics' netlists (sens_channel, ref_channel, tia: the same kit passives as drawn), with the leaves dropped
from the latter. The G_lf run uses a copy of tia with a voltage step in series with the OTA's INP; the noise runs
use copies of the channels with an ammeter between the summing node and the mixer.
"""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, noise  # noqa: E402
from rovant.dout import window_mean  # noqa: E402
from rovant.ngspice import MeasurementError, read_table, run_command  # noqa: E402

LEVEL_NETLISTS = ("build/xschem/sens_channel.spice", "build/xschem/ref_channel.spice")
F_EXC = 50e6
HARMONICS = 39
AMPLITUDE = 0.30
FULL_SCALE_NH = 10.0
STEP = 1e-3
T1, T2, T3 = 1.5e-6, 2.7e-6, 3.9e-6
WINDOW = 0.3e-6


def join_continuations(text):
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


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror} (netlist the schematics first)") from None


def levels(netlist):
    """Level subcircuits of the channels, without the leaves that signoff's netlist defines."""
    leaves = set(subcircuits(read(netlist)))
    kept = {}
    for path in LEVEL_NETLISTS:
        for name, lines in subcircuits(read(os.path.join(bench.ROOT, path))).items():
            if name in leaves:
                continue
            if name in kept and kept[name] != lines:
                raise MeasurementError(f"two different definitions of {name} in {', '.join(LEVEL_NETLISTS)}")
            kept[name] = lines
    for name in ("sens_channel", "ref_channel", "tia"):
        if name not in kept:
            raise MeasurementError(f"{name} is not a level here: the bench needs its own copy of it")
    return kept


def instance(lines, cell):
    """Index and words of the one line in a subcircuit that instantiates `cell`."""
    hits = [(i, line.split()) for i, line in enumerate(lines)
            if line.split() and line.split()[0][0].lower() == "x" and line.split()[-1].lower() == cell]
    if len(hits) != 1:
        raise MeasurementError(f"{len(hits)} instances of {cell} in {lines[0].split()[1]}")
    return hits[0]


def renamed(lines, name, extra_ports=()):
    words = lines[0].split()
    used = {word.lower() for line in lines for word in line.split()}
    for port in extra_ports:
        if port.lower() in used:
            raise MeasurementError(f"net {port} already exists in {words[1]}")
    return [" ".join([words[0], name] + words[2:] + list(extra_ports))] + lines[1:]


def with_offset(tia):
    """tia with a step of STEP (from -STEP/2 at T1) in series with its OTA's INP pin (the ota's third pin)."""
    out = renamed(tia, "tia_os", ())
    index, words = instance(out, "ota")
    node = words[3]
    if "inp_os" in {word.lower() for line in out for word in line.split()}:
        raise MeasurementError("net inp_os already exists in tia")
    words[3] = "inp_os"
    half = STEP / 2
    out[index] = " ".join(words)
    out.insert(index + 1, f"vos inp_os {node} pwl(0 {-half:g} {T1:g} {-half:g} {T1 + 1e-9:g} {half:g})")
    return out


def with_tia(channel, name, tia_name):
    out = renamed(channel, name)
    index, words = instance(out, "tia")
    words[-1] = tia_name
    out[index] = " ".join(words)
    return out


def with_probe(channel, name):
    """A channel with an ammeter between its summing node and the mixer: ports ISW (1 V per A) and SMIX."""
    out = renamed(channel, name, ("ISW", "SMIX"))
    index, words = instance(out, "mixer")
    node = words[1]
    words[1] = "SMIX"
    out[index] = " ".join(words)
    out[index + 1:index + 1] = [f"vamm {node} SMIX 0", "hamm ISW 0 vamm 1"]
    return out


def ota_path(channel_instance, channel, tia):
    return ".".join([channel_instance, instance(channel, "tia")[1][0], instance(tia, "ota")[1][0]])


def supplies():
    return """vdd vdd 0 {vdd}
vvcm vcm 0 {0.37*vdd}
ibs ibs 0 10u
rbs vdd ibs 10meg
ibr ibr 0 10u
rbr vdd ibr 10meg
* code 32
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
cosp vosp 0 1p
cosn vosn 0 1p
corp vorp 0 1p
corn vorn 0 1p
"""


def glf_deck(kept):
    tia = with_offset(kept["tia"])
    channel = with_tia(kept["sens_channel"], "sens_channel_os", "tia_os")
    cells = "\n".join("\n".join(lines) for name, lines in kept.items() if name != "ref_channel")
    return f"""{cells}
{chr(10).join(tia)}
{chr(10).join(channel)}
.option method=gear reltol=1e-4
{supplies()}
* coil nodes at rest, then from T2 at the sensor's full scale (dL = +10 nH): LSEN 1.1 A, LREF A, anti-phase
vsen lsen0 0 sin(0.45 {AMPLITUDE * 1.1:g} {F_EXC:g} {T2:g} 0 0)
rsen lsen0 lsen 1.571
vref lref0 0 sin(0.45 {-AMPLITUDE:g} {F_EXC:g} {T2:g} 0 0)
rref lref0 lref 1.571

* PH1 high while the reference current is positive, PH2 high at t = 0; 100 ps edges, 50 ps overlap
vph1 ph1s 0 pulse(0 {{vdd}} 4.925n 100p 100p 9.95n 20n)
vph2 ph2s 0 pulse({{vdd}} 0 4.975n 100p 100p 9.85n 20n)
rph1 ph1s ph1 100
rph2 ph2s ph2 100

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vcm ibs sens_channel_os

.control
save v(vosp) v(vosn)
tran 50p {T3:g}
let vd = v(vosp) - v(vosn)
wrdata glf.txt vd
.endc
"""


def noise_deck(kept, dl, reference):
    sensor = with_probe(kept["sens_channel"], "sens_channel_pr")
    ref = with_probe(kept["ref_channel"], "ref_channel_pr")
    cells = "\n".join("\n".join(lines) for lines in kept.values())
    runs = [("sen", "vosp,vosn", "isw_s", "iinj_s", "iinj_r")]
    if reference:
        runs.append(("ref", "vorp,vorn", "isw_r", "iinj_r", "iinj_s"))
    # each noise analysis leaves its densities in plot noise(2k-1) and its totals, made current, in noise(2k)
    control = ["let hi = @vdd[dc]"]
    analyses = 0
    for phase, (on, off) in enumerate((("vph1", "vph2"), ("vph2", "vph1")), 1):
        control += [f"alter {on} dc = hi", f"alter {off} dc = 0"]
        for name, output, probe, source, other in runs:
            control += [
                f"noise v({output}) {source} dec 20 {noise.BAND[0]:g} 3k 1",
                f"setplot noise{2 * analyses + 1}",
                "set wr_vecnames", f"wrdata {name}_bb_{phase}.txt all", "unset wr_vecnames",
                f"noise v({probe}) {source} lin {HARMONICS} {F_EXC:g} {HARMONICS * F_EXC:g}",
                f"setplot noise{2 * analyses + 3}",
                f"wrdata {name}_isw_{phase}.txt onoise_spectrum",
                f"alter {source} ac = 1", f"alter {other} ac = 0",
                f"ac dec 2 {noise.BAND[0]:g} 100",
                f"let zt = abs(v({output.split(',')[0]}) - v({output.split(',')[1]}))",
                f"wrdata {name}_zt_{phase}.txt zt",
            ]
            analyses += 2
    control = "\n".join(control)
    return f"""{cells}
{chr(10).join(sensor)}
{chr(10).join(ref)}
{supplies()}
* passive tank: coils with their series resistance, C_T; MID held at the oscillator's common mode (AC ground)
rsen lsen lsen_l 1.571
lsen lsen_l mid {100e-9 + dl:g}
lref mid lref_l 100n
rref lref_l lref 1.571
ct lsen lref 47p
vmid mid 0 0.45

* mixer held: each phase set below
vph1 ph1 0 0
vph2 ph2 0 0

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vcm ibs isw_s smix_s sens_channel_pr
xref vdd 0 lref ph1 ph2 vorp vorn vcm ibr isw_r smix_r ref_channel_pr
iinj_s 0 smix_s dc 0 ac 1
iinj_r 0 smix_r dc 0 ac 1

.control
{control}
.endc
"""


def run(folder, title, body):
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(bench.setting("DIR"), ".spiceinit")
    if os.path.exists(init) and os.path.dirname(os.path.abspath(init)) != os.path.abspath(folder):
        shutil.copy(init, folder)
    bench.run(bench.compose(title, body, {}), folder)


def channel_power(folder, name, path, gain_lf, phases=(1, 2)):
    """Clocked output noise power over the band, and its parts, for one channel from its held-phase runs."""
    whole, ota, folded, zt = [], [], [], []
    frequency = None
    for phase in phases:
        f, columns = noise.read_named_table(os.path.join(folder, f"{name}_bb_{phase}.txt"))
        if frequency is not None and (len(f) != len(frequency) or not all(abs(f - frequency) <= 1e-9 * f)):
            raise MeasurementError("the phases' noise sweeps differ")
        frequency = f
        w, o = noise.held_densities(columns, path)
        whole.append(w)
        ota.append(o)
        fh, isw = read_table(os.path.join(folder, f"{name}_isw_{phase}.txt"), ("isw",))
        folded.append(noise.fold(fh, isw["isw"] ** 2, F_EXC, HARMONICS))
        _, z = read_table(os.path.join(folder, f"{name}_zt_{phase}.txt"), ("zt",))
        zt.append(float(z["zt"][0]))
    whole, ota = sum(whole) / len(phases), sum(ota) / len(phases)
    folded, zt = sum(folded) / len(phases), sum(zt) / len(phases)
    density = noise.output_density(whole, ota, gain_lf, zt, folded)
    return {
        "power": noise.integrate(frequency, density),
        "held": noise.integrate(frequency, whole),
        "ota_extra": noise.integrate(frequency, (gain_lf ** 2 - 1) * ota),
        "folded": (zt ** 2) * folded * (noise.BAND[1] - noise.BAND[0]),
        "zt": zt,
    }


def main():
    folder = bench.setting("DIR")
    kept = levels(bench.setting("NETLIST"))

    run(os.path.join(folder, "glf"), "Rovant noise: G_lf and channel gain, clocked sensor channel", glf_deck(kept))
    t, columns = read_table(os.path.join(folder, "glf", "glf.txt"), ("vd",))
    vd = columns["vd"]
    gain_lf = noise.g_lf(t, vd, (T1 - WINDOW, T1), (T2 - WINDOW, T2), STEP)
    before = window_mean(t, vd, T2 - WINDOW, T2)
    gain = (window_mean(t, vd, T3 - WINDOW, T3) - before) / FULL_SCALE_NH
    if not gain > 0:
        raise MeasurementError(f"sensor output {gain * 1e3:g} mV/nH: wrong sign or no signal")

    path_s = ota_path("xsen", kept["sens_channel"], kept["tia"])
    path_r = ota_path("xref", kept["ref_channel"], kept["tia"])
    d0 = os.path.join(folder, "noise_d0")
    run(d0, "Rovant noise: held phases, dL = 0", noise_deck(kept, 0.0, False))
    d1 = os.path.join(folder, "noise_d1")
    run(d1, "Rovant noise: held phases, dL = 10 nH", noise_deck(kept, FULL_SCALE_NH * 1e-9, True))

    # the reference channel has the same TIA and summing-node capacitance, so the sensor's G_lf
    sensor_0 = channel_power(d0, "sen", path_s, gain_lf)
    sensor_1 = channel_power(d1, "sen", path_s, gain_lf)
    ref_1 = channel_power(d1, "ref", path_r, gain_lf)
    cases = {
        "res_d0_ph": noise.resolution_ph(sensor_0["power"], gain),
        "res_d1_ph": noise.resolution_ph(sensor_1["power"] + ref_1["power"], gain),
    }
    name, res = noise.worst(cases)

    print("noise: estimate from held-phase .noise, OTA baseband noise times G_lf, mixer current folded over "
          f"odd harmonics to {HARMONICS}; tank passive; channel gain at {AMPLITUDE} V per coil node")
    print(f"noise: worst case {name}")
    print(f"res_ph = {res:.6g}")
    print(f"g_lf = {gain_lf:.6g}")
    for key, value in cases.items():
        print(f"{key} = {value:.6g}")
    print(f"gain_mv_per_nh = {gain * 1e3:.6g}")
    print(f"zt_kohm = {sensor_0['zt'] * 1e-3:.6g}")
    for part in ("held", "ota_extra", "folded"):
        print(f"sen_{part}_uv = {1e6 * sensor_0[part] ** 0.5:.6g}")


if __name__ == "__main__":
    run_command("noise", main)
