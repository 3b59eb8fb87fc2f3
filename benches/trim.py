"""Offset after trim at one coil mismatch: the whole front end at dL = 0, untrimmed and at the trim code.

Until the model's successive-approximation search exists, the trimmed run takes the code of the nominal rule
32 + lmis / 0.25 nH, and the output says so.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, dout, trim  # noqa: E402
from rovant.ngspice import MeasurementError, read_table, run_command, spice_number  # noqa: E402


def offset_pct(folder, body, lmis, code):
    deck = bench.compose("Rovant trim: offset at one code", body, {"dl": 0, "lmis": f"{lmis:.6e}", "code": code})
    bench.run(deck, folder)
    t, columns = read_table(os.path.join(folder, "dout.txt"), dout.COLUMNS)
    if round(float(columns["code"][-1])) != code or abs(columns["lmis_nh"][-1] - lmis * 1e9) > 1e-6:
        raise MeasurementError(f"the run in {folder} did not take code {code} and lmis {lmis * 1e9:g} nH")
    figures = dout.figures(t, columns, t[-1] - 4e-6, t[-1])
    return 100.0 * figures["dout"]


def main():
    lmis = spice_number(bench.setting("LMIS"))
    folder = bench.setting("DIR")
    body = bench.deck_body("benches/dout.sp")

    # a mismatch sample needs no untrimmed run until the search anchors on it
    sample = os.environ.get("SIGNOFF_SEED", "") != ""
    untrimmed = None if sample else offset_pct(os.path.join(folder, "code32"), body, lmis, trim.NOMINAL)
    code = trim.nominal_rule(lmis)
    trimmed = offset_pct(os.path.join(folder, f"code{code}"), body, lmis, code)

    print(f"trim: code {code} from the nominal rule 32 + lmis/0.25 nH (the model search is not built yet)")
    if untrimmed is not None:
        print(f"dout_untrimmed_pct = {untrimmed:.6g}")
    print(f"dout_pct = {trimmed:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    run_command("trim", main)
