"""Stability of every feedback loop: the channels' tia loops and the comparator's input stage.

They run as two decks because the operating point of both together does not converge at -40 C (gmin and source
stepping fail, and ngspice's transient fallback is not an operating point), while each alone does.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, stability  # noqa: E402
from rovant.ngspice import MeasurementError, run_command  # noqa: E402

DECKS = (
    ("channels", "benches/stability_channels.sp", "Rovant stability: tia loops of both channels"),
    ("comparator", "benches/stability_comp.sp", "Rovant stability: comparator input stage"),
)


def main():
    folder = bench.setting("DIR")
    decks = {}
    for name, path, title in DECKS:
        log = bench.run(bench.compose(title, bench.deck_body(path), {}), os.path.join(folder, name))
        if "transient op started" in log.lower():
            raise MeasurementError(f"{name}: the operating point was reached only through ngspice's transient fallback")
        for line in log.splitlines():
            if line.startswith("loop ") or line.startswith("stability:"):
                print(f"{name} {line}")
        decks[name] = stability.deck_figures(log, name)

    worst, figures = stability.least(decks)
    print(f"stability: least phase margin in the {worst} deck")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    run_command("stability", main)
