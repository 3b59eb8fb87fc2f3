"""INL of the transistors: the whole front end at dL = -10, 0 and +10 nH, code 32, coils matched.

Each run is the dout deck, and D_out is read as the dout bench reads it. The INL is the distance of D_out at
dL = 0 from the line through the two ends, in % of full scale. The three runs go out together.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, dout, model  # noqa: E402
from rovant.ngspice import run_command  # noqa: E402

NOMINAL = 32
DISPLACEMENTS_NH = (-10, 0, 10)


def main():
    folder = bench.setting("DIR")

    def transistors(dl_nh):
        return dout.whole_circuit(os.path.join(folder, f"dl{dl_nh:+d}"), dl_nh * 1e-9, 0.0, NOMINAL)["dout"]

    with ThreadPoolExecutor(max_workers=len(DISPLACEMENTS_NH)) as pool:
        douts = list(pool.map(transistors, DISPLACEMENTS_NH))
    for dl_nh, value in zip(DISPLACEMENTS_NH, douts):
        print(f"dout_{'m' if dl_nh < 0 else 'p'}{abs(dl_nh)} = {value:.6g}")
    print(f"inl_pct = {model.inl_pct(DISPLACEMENTS_NH, douts):.6g}")


if __name__ == "__main__":
    run_command("inl", main)
