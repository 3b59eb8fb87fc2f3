#!/usr/bin/env python3
"""The datasheet's plots, drawn from signoff's run folders (build/signoff/NAME) named on the command line.

Each figure names the folders, benches and corners it was drawn from, and whether they simulated the model, the
schematic or an extracted layout. A folder, file or figure that is missing stops the script with its name.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from rovant import model, startup  # noqa: E402
from rovant.ngspice import MeasurementError, read_figures, read_table, run_command, spice_number  # noqa: E402

BETA = 0.1
LREF_NH = 100.0
FULL_SCALE_NH = BETA * LREF_NH
SWEEP_POINTS = 41
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
OTHER_COLOURS = ("tab:green", "tab:purple", "tab:brown", "tab:olive", "tab:cyan")
SIZE = (6.0, 4.0)
DPI = 100

# limits of the specification's rows, as locked
TRANSFER_LIMIT = 3.0
INL_LIMIT = 0.3
RESOLUTION_LIMIT = 2.0
RESOLUTION_STRETCH = 1.0
OFFSET_LIMIT = 2.0
STARTUP_LIMIT_US = 2.0

_RUN = re.compile(r"^(?P<corner>[a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*?)"
                  r"(?P<at>(?:_(?:dl|lmis|temp|vdd|code)_[^_]+)*)(?:_sample_(?P<sample>\d+))?$")
_AT = re.compile(r"_(dl|lmis|temp|vdd|code)_([^_]+)")
_EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b")


# folders and files

def shown(path):
    """A path as the figures print it: relative to the project where it lies inside it."""
    path = os.path.abspath(path)
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"can't read {shown(path)}: {error.strerror}") from None


def logged(path, *names):
    """The named 'name = value' figures of a log; a figure missing names the log."""
    found = read_figures(read(path))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{shown(path)}: no figure {missing[0]}")
    return found


def parse_run(name):
    """Corner, parameters and sample of a run folder's name: tt_dl_-10n, slow_cold_temp_-40.0, tt_lmis_6n_sample_4."""
    match = _RUN.match(name)
    if not match:
        raise MeasurementError(f"run folder {name!r} is not named CORNER[_KEY_VALUE...][_sample_N]")
    at = {}
    for key, value in _AT.findall(match.group("at")):
        at[key] = spice_number(value)
    sample = int(match.group("sample")) if match.group("sample") else 0
    return match.group("corner"), at, sample


def runs(folder, bench):
    """(name, path) of every run of a bench in a signoff folder."""
    if not os.path.isdir(folder):
        raise MeasurementError(f"no folder {shown(folder)}")
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise MeasurementError(f"{shown(folder)} holds no {bench} runs (no spec/{bench})")
    found = sorted((name, os.path.join(spec, name)) for name in os.listdir(spec)
                   if os.path.isdir(os.path.join(spec, name)))
    if not found:
        raise MeasurementError(f"{shown(spec)} is empty")
    return found


def view(path):
    """Model, schematic or extracted, from the cells that signoff gave the run."""
    extracted = sorted({match.group(1) for line in read(os.path.join(path, "cells.spice")).splitlines()
                        for match in [_EXTRACTED.match(line)] if match})
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


_OTHERS = {}


def colour(corner):
    if corner in COLOURS:
        return COLOURS[corner]
    return _OTHERS.setdefault(corner, OTHER_COLOURS[len(_OTHERS) % len(OTHER_COLOURS)])


def sources(items):
    """A footer's clauses, one for each bench and view, naming their folders."""
    grouped = {}
    for bench, folder, what in items:
        grouped.setdefault((bench, what), [])
        if shown(folder) not in grouped[bench, what]:
            grouped[bench, what].append(shown(folder))
    return "; ".join(f"{bench} bench in {', '.join(folders)} ({what})" for (bench, what), folders in grouped.items())


def unique(rows, key, what):
    seen = {}
    for row in rows:
        k = key(row)
        if k in seen:
            raise MeasurementError(f"{what} {k} given twice: {shown(seen[k]['path'])} and {shown(row['path'])}")
        seen[k] = row
    return rows


# readers, one for each bench

def dout_runs(folders):
    """D_out and its error of every dout run; the error must fit the dL of the run's name."""
    rows = []
    for folder in folders:
        for name, path in runs(folder, "dout"):
            corner, at, sample = parse_run(name)
            if "dl" not in at:
                raise MeasurementError(f"{shown(path)}: no dl in the run's name")
            found = logged(os.path.join(path, "post.log"), "dout", "dout_err_pct")
            dl_nh = round(at["dl"] * 1e9, 6)
            implied = FULL_SCALE_NH * (found["dout"] - found["dout_err_pct"] / 100)
            if abs(implied - dl_nh) > 1e-3:
                raise MeasurementError(f"{shown(path)}: dout and dout_err_pct give dL = {implied:.4g} nH, "
                                       f"not the run's {dl_nh:g} nH")
            rows.append({"corner": corner, "sample": sample, "dl_nh": dl_nh, "dout": found["dout"],
                         "err_pct": found["dout_err_pct"], "folder": folder, "path": path, "view": view(path)})
    return unique(rows, lambda row: (row["corner"], row["sample"], row["dl_nh"]), "dout run")


def model_sweeps(folders):
    """The model's sweep of dL at each corner, from the model_inl runs; its INL must match the printed one."""
    rows = []
    for folder in folders:
        for corner, path in runs(folder, "model_inl"):
            printed = logged(os.path.join(path, "command.log"), "inl_pct")["inl_pct"]
            log_path = os.path.join(path, "model", "run.log")
            try:
                dl_nh, vo_sen, vo_ref = model.points(read(log_path), SWEEP_POINTS)
            except MeasurementError as error:
                raise MeasurementError(f"{shown(log_path)}: {error}") from None
            if np.any(vo_ref == 0):
                raise MeasurementError(f"{shown(log_path)}: the model's Vo,ref is zero")
            dout = vo_sen / vo_ref
            inl = model.inl_pct(dl_nh, dout)
            if abs(inl - printed) > 1e-3 + 0.01 * abs(printed):
                raise MeasurementError(f"{shown(path)}: the sweep gives INL {inl:.4g} %FS, the bench printed "
                                       f"{printed:.4g}")
            order = np.argsort(dl_nh)
            rows.append({"corner": corner, "dl_nh": dl_nh[order], "dout": dout[order], "inl_pct": printed,
                         "folder": folder, "path": path})
    return unique(rows, lambda row: row["corner"], "model_inl corner")


def check_runs(folders):
    """The transistors' D_out at -10, 0, +5 and +10 nH of each model_check run; their INL must match the printed one."""
    rows = []
    for folder in folders:
        for corner, path in runs(folder, "model_check"):
            log_path = os.path.join(path, "command.log")
            found = logged(log_path, "dout_transistors_m10", "dout_transistors_p0", "dout_transistors",
                           "dout_transistors_p10", "inl_transistors_pct")
            dl_nh = np.array([-10.0, 0.0, 5.0, 10.0])
            dout = np.array([found["dout_transistors_m10"], found["dout_transistors_p0"], found["dout_transistors"],
                             found["dout_transistors_p10"]])
            ends = [0, 1, 3]
            inl = model.inl_pct(dl_nh[ends], dout[ends])
            if abs(inl - found["inl_transistors_pct"]) > 1e-3 + 0.01 * abs(found["inl_transistors_pct"]):
                raise MeasurementError(f"{shown(path)}: the runs give INL {inl:.4g} %FS, the bench printed "
                                       f"{found['inl_transistors_pct']:.4g}")
            rows.append({"corner": corner, "dl_nh": dl_nh, "dout": dout, "inl_pct": found["inl_transistors_pct"],
                         "folder": folder, "path": path, "view": view(path)})
    return unique(rows, lambda row: row["corner"], "model_check corner")


NOISE_PARTS = ("sen_held_uv", "sen_ota_extra_uv", "sen_folded_uv")


def noise_runs(folders):
    """The resolution estimate and its parts at each corner; the parts must add up to res_d0_ph."""
    rows = []
    for folder in folders:
        for corner, path in runs(folder, "noise"):
            log_path = os.path.join(path, "command.log")
            found = logged(log_path, "res_ph", "res_d0_ph", "res_d1_ph", "g_lf", "gain_mv_per_nh", *NOISE_PARTS)
            if "estimate" not in read(log_path):
                raise MeasurementError(f"{shown(log_path)} does not say that it is an estimate")
            total = math.sqrt(sum(found[part] ** 2 for part in NOISE_PARTS)) / found["gain_mv_per_nh"]
            if abs(total - found["res_d0_ph"]) > 0.01 * found["res_d0_ph"]:
                raise MeasurementError(f"{shown(log_path)}: the parts give {total:.4g} pH at D_out = 0, "
                                       f"the bench printed {found['res_d0_ph']:.4g}")
            what = view(path)
            if "noise: schematic" in read(log_path):
                what = "schematic sensor channel with its extracted capacitance added"
            rows.append(dict(found, corner=corner, folder=folder, path=path, view=what))
    return unique(rows, lambda row: row["corner"], "noise corner")


def startup_runs(folders):
    """Tank amplitude against time after enable, and t90, of every startup run."""
    rows = []
    for folder in folders:
        for name, path in runs(folder, "startup"):
            corner, at, sample = parse_run(name)
            printed = logged(os.path.join(path, "post.log"), "t90_us")["t90_us"]
            table = os.path.join(path, "startup.txt")
            try:
                t, columns = read_table(table, startup.COLUMNS)
            except MeasurementError as error:
                raise MeasurementError(f"{error} ({shown(path)})") from None
            t_enable = startup.edge_time(t, columns["en"], 0.5 * float(np.max(columns["vdd"])))
            envelope = startup.envelope(t, columns["lsen"] - columns["lref"])
            t90 = startup.t90(t, envelope, t_enable) * 1e6
            if abs(t90 - printed) > 0.005 + 0.01 * printed:
                raise MeasurementError(f"{shown(path)}: the table gives t90 {t90:.4g} us, the bench printed "
                                       f"{printed:.4g}")
            # every 5th point of ngspice's step is enough for a 6 inch plot
            keep = slice(None, None, 5)
            rows.append({"corner": corner, "temp": at.get("temp"), "sample": sample, "t90_us": printed,
                         "t_us": (t[keep] - t_enable) * 1e6, "amp_v": envelope[keep],
                         "final_v": float(np.mean(envelope[t >= t[-1] - 0.5e-6])),
                         "folder": folder, "path": path, "view": view(path)})
    return unique(rows, lambda row: (row["corner"], row["temp"], row["sample"]), "startup run")


def trim_runs(folders):
    """Offset after trim, the code and where the code came from, of every trim run."""
    rows = []
    for folder in folders:
        for name, path in runs(folder, "trim"):
            corner, at, sample = parse_run(name)
            if "lmis" not in at:
                raise MeasurementError(f"{shown(path)}: no lmis in the run's name")
            log_path = os.path.join(path, "command.log")
            found = logged(log_path, "dout_pct", "code")
            text = read(log_path)
            if re.search(r"^search \d+: code", text, re.MULTILINE):
                chosen = "the model's search"
            elif "nominal rule" in text:
                chosen = "the nominal rule 32 + lmis/0.25 nH"
            else:
                raise MeasurementError(f"{shown(log_path)} does not say where its code came from")
            rows.append({"corner": corner, "lmis_nh": round(at["lmis"] * 1e9, 6), "sample": sample,
                         "dout_pct": found["dout_pct"], "code": int(round(found["code"])),
                         "untrimmed_pct": found.get("dout_untrimmed_pct"), "chosen": chosen,
                         "folder": folder, "path": path, "view": view(path)})
    return unique(rows, lambda row: (row["corner"], row["sample"], row["lmis_nh"]), "trim run")


# figures

def figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return plt, fig, axes


def finish(plt, fig, path, footer, label):
    if label:
        footer = f"{footer}. {label}"
    fig.text(0.01, 0.01, footer, fontsize=6, ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {shown(path)} ({os.path.getsize(path) // 1024} kB)")


def limits(axis, low, high, text):
    for value in (low, high):
        axis.axhline(value, color="grey", linestyle="--", linewidth=0.8)
    axis.text(axis.get_xlim()[0], high, f" {text}", fontsize=7, color="grey", va="bottom")


def corners_of(rows):
    return sorted({row["corner"] for row in rows}, key=corner_key)


def plot_transfer(path, douts, sweeps, label):
    plt, fig, (top, bottom) = figure(2, 1, sharex=True)
    top.plot([-10, 10], [-1, 1], color="grey", linewidth=0.8, label="dL / (beta Lref)")
    for corner in corners_of(douts + sweeps):
        for sweep in (s for s in sweeps if s["corner"] == corner):
            error = 100 * (sweep["dout"] - sweep["dl_nh"] / FULL_SCALE_NH)
            top.plot(sweep["dl_nh"], sweep["dout"], color=colour(corner), linewidth=0.8, alpha=0.6)
            bottom.plot(sweep["dl_nh"], error, color=colour(corner), linewidth=0.8, label=f"model, {corner}")
        points = sorted((row for row in douts if row["corner"] == corner and row["sample"] == 0),
                        key=lambda row: row["dl_nh"])
        if points:
            dl = [row["dl_nh"] for row in points]
            top.plot(dl, [row["dout"] for row in points], "o", color=colour(corner), markersize=4,
                     label=f"transistors, {corner}")
            bottom.plot(dl, [row["err_pct"] for row in points], "o", color=colour(corner), markersize=4)
    top.set_ylabel("D_out")
    top.legend(fontsize=7, loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_xlim(-11, 11)
    errors = [abs(row["err_pct"]) for row in douts]
    errors += [float(np.max(np.abs(100 * (s["dout"] - s["dl_nh"] / FULL_SCALE_NH)))) for s in sweeps]
    span = max([TRANSFER_LIMIT] + errors) * 1.2
    bottom.set_ylim(-span, span)
    limits(bottom, -TRANSFER_LIMIT, TRANSFER_LIMIT, "transfer_tt limit")
    bottom.set_xlabel("dL (nH), coils matched, code 32")
    bottom.set_ylabel("D_out - dL/(beta Lref) (%FS)")
    if sweeps:
        bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)
    items = [("dout", row["folder"], row["view"]) for row in douts]
    items += [("model_inl", row["folder"], "model, the corner's block parameters") for row in sweeps]
    finish(plt, fig, path, f"D_out against dL. {sources(items)}", label)


def from_line_pct(dl, dout):
    """D_out from the line through its first and last points, in %FS, at every point."""
    line = dout[0] + (dout[-1] - dout[0]) * (dl - dl[0]) / (dl[-1] - dl[0])
    return 100 * (dout - line)


def plot_inl(path, sweeps, douts, checks, label):
    plt, fig, axis = figure()
    deviations = [(check["corner"], check["dl_nh"], from_line_pct(check["dl_nh"], check["dout"]),
                   f"{check['inl_pct']:.3f} %FS at -10, 0, +10 nH") for check in checks]
    for corner in corners_of(douts):
        points = sorted((row for row in douts if row["corner"] == corner and row["sample"] == 0),
                        key=lambda row: row["dl_nh"])
        if len(points) < 3:
            raise MeasurementError(f"{len(points)} transistor runs at {corner}: the end-point line needs three")
        dl = np.array([row["dl_nh"] for row in points])
        dout = np.array([row["dout"] for row in points])
        deviation = from_line_pct(dl, dout)
        deviations.append((corner, dl, deviation, f"{float(np.max(np.abs(deviation))):.3f} %FS"))
    span = max([INL_LIMIT] + [sweep["inl_pct"] for sweep in sweeps]
               + [float(np.max(np.abs(d))) for _, _, d, _ in deviations]) * 1.9
    for sweep in sorted(sweeps, key=lambda s: corner_key(s["corner"])):
        axis.plot(sweep["dl_nh"], from_line_pct(sweep["dl_nh"], sweep["dout"]), color=colour(sweep["corner"]),
                  linewidth=1, label=f"model, {sweep['corner']}: INL {sweep['inl_pct']:.3f} %FS")
    for corner, dl, deviation, figure_text in deviations:
        axis.plot(dl, deviation, "o", color=colour(corner), markersize=4, label=f"transistors, {corner}: {figure_text}")
    axis.set_xlim(-10.5, 10.5)
    axis.set_ylim(-span, span)
    limits(axis, -INL_LIMIT, INL_LIMIT, "linearity limit")
    axis.set_xlabel("dL (nH)")
    axis.set_ylabel("D_out from the end-point line (%FS)")
    axis.legend(fontsize=7, loc="lower center", ncol=2)  # below the limit line, clear of the points
    axis.grid(alpha=0.3)
    items = [("model_inl", row["folder"], "model, the corner's block parameters") for row in sweeps]
    items += [("dout", row["folder"], row["view"]) for row in douts]
    items += [("model_check", row["folder"], f"transistors, {row['view']}") for row in checks]
    finish(plt, fig, path, f"INL of the model over {SWEEP_POINTS} points of dL and of the transistors. "
           f"{sources(items)}", label)


def run_label(name):
    """A run folder's corner, with its supply and temperature on a second line where the run sets them."""
    corner, at, _ = parse_run(name)
    settings = ", ".join(f"{at[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in at)
    return f"{corner}\n{settings}" if settings else corner


def plot_noise(path, rows, label):
    plt, fig, (left, right) = figure(1, 2)
    rows = sorted(rows, key=lambda row: corner_key(row["corner"]))
    names = [run_label(row["corner"]) for row in rows]
    x = np.arange(len(rows))
    parts = (("sen_held_uv", "after the mixer, baseband"), ("sen_ota_extra_uv", "OTA baseband, raised to G_lf"),
             ("sen_folded_uv", "folded from odd harmonics"))
    for k, (key, text) in enumerate(parts):
        left.bar(x + (k - 1) * 0.27, [row[key] for row in rows], 0.27, label=text)
    left.set_xticks(x, names, fontsize=8)
    left.set_ylabel("sensor output noise, 10 Hz to 2 kHz (uV rms)")
    left.set_title("parts at D_out = 0", fontsize=8)
    left.legend(fontsize=6, loc="upper left")
    left.grid(alpha=0.3, axis="y")
    right.bar(x - 0.2, [row["res_d0_ph"] for row in rows], 0.4, label="D_out = 0")
    right.bar(x + 0.2, [row["res_d1_ph"] for row in rows], 0.4, label="D_out = 1")
    for row, position in zip(rows, x):
        right.text(position, max(row["res_d0_ph"], row["res_d1_ph"]) + 0.05, f"G_lf {row['g_lf']:.1f}",
                   fontsize=6, ha="center")
    right.set_ylim(0, max(RESOLUTION_LIMIT, max(row["res_ph"] for row in rows)) * 1.25)
    right.axhline(RESOLUTION_LIMIT, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(RESOLUTION_STRETCH, color="grey", linestyle=":", linewidth=0.8)
    right.set_xticks(x, names, fontsize=8)
    right.set_ylabel("resolution estimate (pH rms)")
    right.set_title("limit 2 pH (dashed), stretch 1 pH (dotted)", fontsize=8)
    right.legend(fontsize=6, loc="upper left")
    right.grid(alpha=0.3, axis="y")
    items = [("noise", row["folder"], row["view"]) for row in rows]
    finish(plt, fig, path, "Resolution, an estimate: .noise at baseband with the mixers open and through them in "
           "each held phase, folded over odd harmonics, the OTA's baseband noise times the clocked G_lf. "
           f"{sources(items)}", label)


def plot_startup(path, rows, label):
    plt, fig, axis = figure()
    rows = sorted(rows, key=lambda row: (corner_key(row["corner"]), row["temp"] or 0, row["sample"]))
    styles = {}
    for row in rows:
        style = styles.setdefault(row["temp"], ("-", "--", ":", "-.")[len(styles) % 4])
        where = row["corner"] + (f", {row['temp']:g} C" if row["temp"] is not None else "")
        axis.plot(row["t_us"], row["amp_v"], style, color=colour(row["corner"]), linewidth=0.9,
                  label=f"{where}: t90 {row['t90_us']:.2f} us")
        axis.plot(row["t90_us"], 0.9 * row["final_v"], "o", color=colour(row["corner"]), markersize=3)
    axis.axvline(0, color="grey", linewidth=0.8)
    axis.axvline(STARTUP_LIMIT_US, color="grey", linestyle="--", linewidth=0.8)
    axis.text(STARTUP_LIMIT_US, axis.get_ylim()[1] * 0.4, "start-up limit ", fontsize=7, color="grey", rotation=90,
              ha="right", va="center")
    axis.set_xlabel("time after EN rises (us)")
    axis.set_ylabel("tank amplitude, differential peak (V)")
    axis.legend(fontsize=6, loc="lower right")
    axis.grid(alpha=0.3)
    items = [("startup", row["folder"], row["view"]) for row in rows]
    finish(plt, fig, path, "Start-up from the settled disabled state and a 1 mV tank imbalance; dots at 90% of "
           f"the final amplitude. {sources(items)}", label)


def plot_offset(path, rows, label):
    plt, fig, axis = figure()
    places = sorted({(row["corner"], row["sample"]) for row in rows},
                    key=lambda place: (place[1] > 0, corner_key(place[0]), place[1]))
    x = {place: k for k, place in enumerate(places)}
    for lmis, marker, shift in ((-6.0, "v", -0.12), (6.0, "^", 0.12)):
        chosen = [row for row in rows if abs(row["lmis_nh"] - lmis) < 1e-6]
        if not chosen:
            continue
        codes = sorted({row["code"] for row in chosen})
        code_text = f"code {codes[0]}" if len(codes) == 1 else f"codes {codes[0]} to {codes[-1]}"
        axis.plot([x[row["corner"], row["sample"]] + shift for row in chosen], [row["dout_pct"] for row in chosen],
                  marker, linestyle="none", markersize=5, label=f"lmis {lmis:+g} nH, {code_text}")
    others = sorted({round(row["lmis_nh"], 6) for row in rows} - {-6.0, 6.0})
    if others:
        raise MeasurementError(f"trim runs at lmis {others} nH: the plot holds -6 and +6 nH only")
    axis.set_xticks(range(len(places)),
                    [corner if sample == 0 else f"{corner}\nsample {sample}" for corner, sample in places],
                    fontsize=6)
    axis.set_xlim(-0.6, len(places) - 0.4)
    span = max([OFFSET_LIMIT] + [abs(row["dout_pct"]) for row in rows]) * 1.25
    axis.set_ylim(-span, span)
    limits(axis, -OFFSET_LIMIT, OFFSET_LIMIT, "offset limit")
    axis.set_ylabel("D_out at dL = 0 after trim (%FS)")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    untrimmed = [row["untrimmed_pct"] for row in rows if row["untrimmed_pct"] is not None]
    before = (f"; before trim (code 32) {min(untrimmed):+.1f} to {max(untrimmed):+.1f} %FS" if untrimmed else "")
    chosen = sorted({row["chosen"] for row in rows})
    items = [("trim", row["folder"], row["view"]) for row in rows]
    finish(plt, fig, path, f"Offset after trim, codes from {' and '.join(chosen)}{before}. {sources(items)}",
           label)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff run folders.")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--dout", nargs="+", default=[], metavar="FOLDER",
                        help="dout runs: transfer.png, and the transistors' points in inl.png")
    parser.add_argument("--model", nargs="+", default=[], metavar="FOLDER",
                        help="model_inl runs: inl.png, and the model's line in transfer.png")
    parser.add_argument("--check", nargs="+", default=[], metavar="FOLDER",
                        help="model_check runs: the transistors' points in inl.png, in place of --dout's")
    parser.add_argument("--noise", nargs="+", default=[], metavar="FOLDER", help="noise runs: noise.png")
    parser.add_argument("--startup", nargs="+", default=[], metavar="FOLDER", help="startup runs: startup.png")
    parser.add_argument("--trim", nargs="+", default=[], metavar="FOLDER", help="trim runs: offset.png")
    parser.add_argument("--label", default="", help="the run that made the folders, for every footer")
    args = parser.parse_args()
    if not (args.dout or args.model or args.noise or args.startup or args.trim):
        raise MeasurementError("no run folders given: nothing to plot")

    # read everything first, so that a missing input leaves no plot half made
    douts = dout_runs(args.dout) if args.dout else []
    sweeps = model_sweeps(args.model) if args.model else []
    checks = check_runs(args.check) if args.check else []
    if checks and not sweeps:
        raise MeasurementError("--check draws into inl.png, which needs --model")
    noises = noise_runs(args.noise) if args.noise else []
    starts = startup_runs(args.startup) if args.startup else []
    trims = trim_runs(args.trim) if args.trim else []

    os.makedirs(args.out, exist_ok=True)
    if douts:
        plot_transfer(os.path.join(args.out, "transfer.png"), douts, sweeps, args.label)
    if sweeps:
        plot_inl(os.path.join(args.out, "inl.png"), sweeps, [] if checks else douts, checks, args.label)
    if noises:
        plot_noise(os.path.join(args.out, "noise.png"), noises, args.label)
    if starts:
        plot_startup(os.path.join(args.out, "startup.png"), starts, args.label)
    if trims:
        plot_offset(os.path.join(args.out, "offset.png"), trims, args.label)


if __name__ == "__main__":
    run_command("plots", main)
