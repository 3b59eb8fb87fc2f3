"""The crossed corners' table of the design failures, from the run folders that `make crossings` leaves.

usage: python3 benches/blocks/crossings_table.py [build/blocks/crossings]
Prints the rows of the reStructuredText list-table, one crossing a row; a crossing without a deck's figures prints
what is missing in its cell, so that a failed run shows in the table.
"""

import os
import re
import sys

FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)")
CHANNEL = re.compile(r"^dl_nh (\S+): .*err_pct (\S+) .*ripple_mv (\S+)")
ORDER = ["tt_typ_1.2V_27C", "ss_wcs_1.08V_-40C", "ff_bcs_1.32V_85C", "ss_wcs_1.08V_85C", "ff_bcs_1.08V_85C",
         "ff_bcs_1.08V_-40C", "ss_wcs_1.32V_-40C", "ss_bcs_1.08V_-40C", "ff_wcs_1.32V_85C", "sf_typ_1.08V_-40C",
         "sf_typ_1.08V_85C", "fs_typ_1.08V_-40C", "fs_typ_1.08V_85C"]


def figures(path):
    """{name: value} of the 'name = value' lines of a log; the last one of a name wins."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    except OSError:
        return None
    return found


def cell(found, names, formats):
    if found is None:
        return "no run"
    if any(name not in found for name in names):
        return "no figures"
    return " / ".join(fmt.format(found[name]) for name, fmt in zip(names, formats))


def channels(path):
    try:
        with open(path) as handle:
            rows = [CHANNEL.match(line.strip()) for line in handle]
    except OSError:
        return "no run"
    rows = [row for row in rows if row]
    if not rows:
        return "no figures"
    worst = max(abs(float(row.group(2))) for row in rows)
    ripple = max(float(row.group(3)) for row in rows)
    return f"{worst:.2f} / {ripple:.1f}"


def row(folder):
    def at(deck, log="run.log"):
        return figures(os.path.join(folder, deck, log))

    ratio = None
    try:
        with open(os.path.join(folder, "bias_op", "run.log")) as handle:
            lines = [line for line in handle if line.startswith("v(vcm)/v(vdd) =")]
        ratio = {"ratio": float(lines[-1].split("=")[1])} if lines else {}
    except OSError:
        pass
    return [
        cell(ratio, ["ratio"], ["{:.4f}"]),
        cell(at("osc_enoff"), ["headroom_v", "gneg_ratio", "rsw_ohm", "decay_ok"], ["{:.3f}", "{:.2f}", "{:.0f}",
                                                                                   "{:.0f}"]),
        cell(at("comp_clk"), ["duty_pct", "idd_ma", "delay_quad_ps"], ["{:.2f}", "{:.2f}", "{:.0f}"]),
        cell(at("mixer"), ["ron1_ohm", "gain"], ["{:.0f}", "{:.3f}"]),
        cell(at("ota_gain"), ["a0_db", "a0_swing_db", "gbw_mhz", "idd_ma"], ["{:.1f}", "{:.1f}", "{:.0f}", "{:.2f}"]),
        cell(at("trim_array"), ["dnl_max", "rcw_max"], ["{:.3f}", "{:.4f}"]),
        cell(at("tia_startup"), ["settled"], ["{:.0f}"]),
        channels(os.path.join(folder, "channels", "run.log")),
        cell(at("noise", "figures.log"), ["res_ph", "res_d0_ph", "g_lf", "amp_d0_v"],
             ["{:.2f}", "{:.2f}", "{:.1f}", "{:.3f}"]),
    ]


def name(crossing):
    process, rescap, vdd, temp = crossing.split("_")
    return f"{process} {rescap} {vdd[:-1]} V {temp[:-1]} C"


def main(argv):
    top = argv[0] if argv else "build/blocks/crossings"
    if not os.path.isdir(top):
        raise SystemExit(f"no crossings in {top}: run make crossings")
    found = [c for c in ORDER if os.path.isdir(os.path.join(top, c))]
    found += sorted(c for c in os.listdir(top) if c not in ORDER and os.path.isdir(os.path.join(top, c)))
    for crossing in found:
        cells = row(os.path.join(top, crossing))
        print(f"   * - {name(crossing)}")
        for text in cells:
            print(f"     - {text}")


if __name__ == "__main__":
    main(sys.argv[1:])
