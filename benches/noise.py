"""Resolution estimate: G_lf from a clocked transient, .noise with the mixer held in each phase, folded in Python.

The channels are built in the decks from the leaf cells in $SIGNOFF_NETLIST and the level subcircuits of the
schematics' netlists (sens_channel, ref_channel, tia: the same kit passives as drawn), with the leaves dropped
from the latter. The G_lf run uses a copy of tia with a voltage step in series with the OTA's INP; the noise runs
use copies of the channels with an ammeter between the summing node and the mixer.

The sensor channel is drawn, but the ammeter needs its schematic: the copies get the extracted capacitance of
the summing node, the TIA inputs and the outputs, read from the extracted sens_channel in $SIGNOFF_NETLIST; a
netlist without it fails. The signal is taken at the corner's own tank amplitude, common mode and frequency, from
a run of osc_lc in a passive tank at this corner.
"""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, noise  # noqa: E402
from rovant.dout import window_mean  # noqa: E402
from rovant.ngspice import MeasurementError, read_table, run_command  # noqa: E402

LEVEL_NETLISTS = ("build/xschem/sens_channel.spice", "build/xschem/ref_channel.spice")
DRAWN = "sens_channel"
LOADED_NETS = ("S", "INP", "INN", "OAP", "OAN", "VOSP", "VOSN")
HARMONICS = 39
FULL_SCALE_NH = 10.0
STEP = 1e-3
T1, T2, T3 = 1.5e-6, 2.7e-6, 3.9e-6
WINDOW = 0.3e-6
OSC_FROM, OSC_STOP = 2e-6, 3e-6


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror} (netlist the schematics first)") from None


def levels(netlist):
    """Level subcircuits of the channels, without the leaves that signoff's netlist defines; the drawn channel is
    kept from the schematic even where that netlist holds its extraction (the decks use renamed copies only)."""
    leaves = set(noise.subcircuits(read(netlist))) - {DRAWN}
    kept = {}
    for path in LEVEL_NETLISTS:
        for name, lines in noise.subcircuits(read(os.path.join(bench.ROOT, path))).items():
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


def with_offset(tia, at=T1):
    """tia with a step of STEP (from -STEP/2 at `at`) in series with its OTA's INP pin (ota_core's third pin)."""
    out = renamed(tia, "tia_os", ())
    index, words = instance(out, "ota_core")
    node = words[3]
    if "inp_os" in {word.lower() for line in out for word in line.split()}:
        raise MeasurementError("net inp_os already exists in tia")
    words[3] = "inp_os"
    half = STEP / 2
    out[index] = " ".join(words)
    out.insert(index + 1, f"vos inp_os {node} pwl(0 {-half:g} {at:.9g} {-half:g} {at + 1e-9:.9g} {half:g})")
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


def helpers(kept):
    """The kept subcircuits that the decks use by name: all but the channels, which they copy under new names."""
    return "\n".join("\n".join(lines) for name, lines in kept.items() if name not in (DRAWN, "ref_channel"))


def channel_loads(netlist, channel):
    """Extracted capacitance of the drawn channel's summing, input and output nets, for its schematic copies."""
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


def osc_deck():
    return f"""* osc_lc in a passive tank, dL = 0: coils with their series resistance, C_T, MID capacitor; chip loads
* on the tank nodes as in the oscillator's block decks
vdd vdd 0 {{vdd}}
ibo ibo 0 10u
rbo ibo 0 10meg
ven enx 0 pwl(0 0 100p {{vdd}})
ren enx en 50
lsen lsen ns 100n
rsen ns mid 1.571
lref mid nr 100n
rref nr lref 1.571
cmid mid 0 1n
ct lsen lref 47p
vag ag 0 0.44
cls lsen ag 1.38p
clr lref ag 1.38p
ccomp lref ag 0.2p
* a 10 mV start shortens the run; the settled tank does not remember it
ikick lref lsen pwl(0 0 2n 0 2.01n 470u 3n 470u 3.01n 0)
xosc vdd 0 lsen lref en ibo osc_lc

.control
save v(lsen) v(lref)
tran 20p {OSC_STOP:g} {OSC_FROM:g} 20p
wrdata osc.txt v(lsen) v(lref)
.endc
"""


def oscillator(folder, netlist):
    """The tank's frequency, differential amplitude and common mode at this corner."""
    if "osc_lc" not in noise.subcircuits(read(netlist)):
        raise MeasurementError("osc_lc is not in signoff's netlist: the bench's cell list must hold it")
    run(folder, "Rovant noise: tank amplitude and frequency at this corner", osc_deck())
    t, columns = read_table(os.path.join(folder, "osc.txt"), ("lsen", "lref"))
    return noise.tank_state(t, columns["lsen"], columns["lref"])


def ota_path(channel_instance, channel, tia):
    return ".".join([channel_instance, instance(channel, "tia")[1][0], instance(tia, "ota_core")[1][0]])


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


def clocks(period):
    """PH1 high while the reference current is positive (T/4 to 3T/4 of a sine from t = 0), PH2 high at t = 0;
    100 ps edges crossing mid-swing 25 ps outside those instants, so the phases overlap by 50 ps."""
    return (f"vph1 ph1s 0 pulse(0 {{vdd}} {period / 4 - 75e-12:.9g} 100p 100p {period / 2 - 50e-12:.9g} {period:.9g})\n"
            f"vph2 ph2s 0 pulse({{vdd}} 0 {period / 4 - 25e-12:.9g} 100p 100p {period / 2 - 150e-12:.9g} {period:.9g})")


def glf_deck(kept, loads, tank, times):
    """Clocked sensor channel: the offset step at times[0], the full-scale signal from times[1] to times[2]."""
    tia = with_offset(kept["tia"], times[0])
    channel = with_loads(with_tia(kept[DRAWN], "sens_channel_os", "tia_os"), loads)
    amplitude, cm, start = tank["amplitude"] / 2, tank["common_mode"], times[1]
    return f"""{helpers(kept)}
{chr(10).join(tia)}
{chr(10).join(channel)}
.option method=gear reltol=1e-4
{supplies()}
* coil nodes at rest, then from T2 at the sensor's full scale (dL = +10 nH): LSEN 1.1 A, LREF A, anti-phase
vsen lsen0 0 sin({cm:.6g} {amplitude * 1.1:.6g} {tank["f_exc"]:.9g} {start:.9g} 0 0)
rsen lsen0 lsen 1.571
vref lref0 0 sin({cm:.6g} {-amplitude:.6g} {tank["f_exc"]:.9g} {start:.9g} 0 0)
rref lref0 lref 1.571

{clocks(1 / tank["f_exc"])}
rph1 ph1s ph1 100
rph2 ph2s ph2 100

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vosp vosn vcm ibs sens_channel_os

.control
save v(vosp) v(vosn)
tran 50p {times[2] + 2e-9:.9g}
let vd = v(vosp) - v(vosn)
wrdata glf.txt vd
.endc
"""


def noise_deck(kept, loads, tank, dl, reference):
    f_exc = tank["f_exc"]
    sensor = with_loads(with_probe(kept[DRAWN], "sens_channel_pr"), loads)
    ref = with_probe(kept["ref_channel"], "ref_channel_pr")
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
                f"noise v({probe}) {source} lin {HARMONICS} {f_exc:.9g} {HARMONICS * f_exc:.9g}",
                f"setplot noise{2 * analyses + 3}",
                f"wrdata {name}_isw_{phase}.txt onoise_spectrum",
                f"alter {source} ac = 1", f"alter {other} ac = 0",
                f"ac dec 2 {noise.BAND[0]:g} 100",
                f"let zt = abs(v({output.split(',')[0]}) - v({output.split(',')[1]}))",
                f"wrdata {name}_zt_{phase}.txt zt",
            ]
            analyses += 2
    control = "\n".join(control)
    return f"""{helpers(kept)}
{chr(10).join(sensor)}
{chr(10).join(ref)}
{supplies()}
* passive tank: coils with their series resistance, C_T; MID held at the oscillator's common mode (AC ground)
rsen lsen lsen_l 1.571
lsen lsen_l mid {100e-9 + dl:g}
lref mid lref_l 100n
rref lref_l lref 1.571
ct lsen lref 47p
vmid mid 0 {tank["common_mode"]:.6g}

* mixer held: each phase set below
vph1 ph1 0 0
vph2 ph2 0 0

xsen vdd 0 lsen lref ph1 ph2 t5 t4 t3 t2 t1 t0 vosp vosn vosp vosn vcm ibs isw_s smix_s sens_channel_pr
xref vdd 0 lref ph1 ph2 vorp vorn vorp vorn vcm ibr isw_r smix_r ref_channel_pr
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


def channel_power(folder, name, path, gain_lf, f_exc, phases=(1, 2)):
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
        folded.append(noise.fold(fh, isw["isw"] ** 2, f_exc, HARMONICS))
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
    netlist = bench.setting("NETLIST")
    kept = levels(netlist)
    loads, totals = channel_loads(netlist, kept[DRAWN])

    tank = oscillator(os.path.join(folder, "osc"), netlist)
    period = 1 / tank["f_exc"]
    t1, t2, t3, window = (whole(t, period) for t in (T1, T2, T3, WINDOW))

    run(os.path.join(folder, "glf"), "Rovant noise: G_lf and channel gain, clocked sensor channel",
        glf_deck(kept, loads, tank, (t1, t2, t3)))
    t, columns = read_table(os.path.join(folder, "glf", "glf.txt"), ("vd",))
    vd = columns["vd"]
    gain_lf = noise.g_lf(t, vd, (t1 - window, t1), (t2 - window, t2), STEP)
    before = window_mean(t, vd, t2 - window, t2)
    gain = (window_mean(t, vd, t3 - window, t3) - before) / FULL_SCALE_NH
    if not gain > 0:
        raise MeasurementError(f"sensor output {gain * 1e3:g} mV/nH: wrong sign or no signal")

    path_s = ota_path("xsen", kept[DRAWN], kept["tia"])
    path_r = ota_path("xref", kept["ref_channel"], kept["tia"])
    d0 = os.path.join(folder, "noise_d0")
    run(d0, "Rovant noise: held phases, dL = 0", noise_deck(kept, loads, tank, 0.0, False))
    d1 = os.path.join(folder, "noise_d1")
    run(d1, "Rovant noise: held phases, dL = 10 nH", noise_deck(kept, loads, tank, FULL_SCALE_NH * 1e-9, True))

    # the reference channel has the same TIA and summing-node capacitance, so the sensor's G_lf
    sensor_0 = channel_power(d0, "sen", path_s, gain_lf, tank["f_exc"])
    sensor_1 = channel_power(d1, "sen", path_s, gain_lf, tank["f_exc"])
    ref_1 = channel_power(d1, "ref", path_r, gain_lf, tank["f_exc"])
    cases = {
        "res_d0_ph": noise.resolution_ph(sensor_0["power"], gain),
        "res_d1_ph": noise.resolution_ph(sensor_1["power"] + ref_1["power"], gain),
    }
    name, res = noise.worst(cases)

    print("noise: estimate from held-phase .noise, OTA baseband noise times G_lf, mixer current folded over "
          f"odd harmonics to {HARMONICS}; tank passive")
    print(f"noise: channel gain at the tank's own fundamental, {tank['amplitude'] / 2:.4g} V per coil node, "
          f"{tank['f_exc'] * 1e-6:.4g} MHz, common mode {tank['common_mode']:.4g} V (osc_lc at this corner, dL = 0)")
    print(f"noise: schematic {DRAWN} with the capacitance of its extraction added (that to nets inside its cells "
          f"taken to VSS): {listed(loads)}")
    print(f"noise: worst case {name}")
    print(f"res_ph = {res:.6g}")
    print(f"g_lf = {gain_lf:.6g}")
    for key, value in cases.items():
        print(f"{key} = {value:.6g}")
    print(f"gain_mv_per_nh = {gain * 1e3:.6g}")
    print(f"amp_v = {tank['amplitude']:.6g}")
    print(f"f_exc_mhz = {tank['f_exc'] * 1e-6:.6g}")
    print(f"tank_cm_v = {tank['common_mode']:.6g}")
    for net in LOADED_NETS:
        print(f"pex_{net.lower()}_ff = {totals[net.lower()] * 1e15:.6g}")
    print(f"zt_kohm = {sensor_0['zt'] * 1e-3:.6g}")
    for part in ("held", "ota_extra", "folded"):
        print(f"sen_{part}_uv = {1e6 * sensor_0[part] ** 0.5:.6g}")


if __name__ == "__main__":
    run_command("noise", main)
