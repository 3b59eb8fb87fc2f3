"""Run cost of a sign-off, bench by bench, from the times of the files in signoff's run folders.

Each ngspice run has one thread and signoff keeps no more runs going than it has cores, so a run's wall time, from
its folder's first file to its last, stands for its CPU time. A run folder is spec/BENCH/POINT below a
configuration's folder, or the same below faults/FAULT/run.
"""

import os
import sys

from rovant.ngspice import MeasurementError


def run_seconds(folder):
    """Seconds from the first to the last file written anywhere in one run's folder."""
    times = []
    for root, _, files in os.walk(folder):
        for name in files:
            times.append(os.stat(os.path.join(root, name)).st_mtime)
    if len(times) < 2:
        raise MeasurementError(f"{folder}: {len(times)} files, not a finished run")
    return max(times) - min(times)


def bench_seconds(spec):
    """{bench: (runs, seconds)} of every bench folder in a spec folder."""
    if not os.path.isdir(spec):
        raise MeasurementError(f"no run folder {spec}")
    found = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        points = [os.path.join(path, point) for point in sorted(os.listdir(path))
                  if os.path.isdir(os.path.join(path, point))]
        if not points:
            raise MeasurementError(f"{path}: no run in it")
        found[bench] = (len(points), sum(run_seconds(point) for point in points))
    if not found:
        raise MeasurementError(f"{spec}: no bench in it")
    return found


def configuration_seconds(folder):
    """[(what, runs, seconds)] of a configuration's rows, bench by bench, then of each fault's reruns."""
    rows = [(bench, runs, seconds) for bench, (runs, seconds) in bench_seconds(os.path.join(folder, "spec")).items()]
    faults = os.path.join(folder, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(spec):
                runs = sum(runs for runs, _ in bench_seconds(spec).values())
                seconds = sum(seconds for _, seconds in bench_seconds(spec).values())
                rows.append((f"fault {fault}", runs, seconds))
    return rows


def table(folders):
    """A Markdown table of every configuration's rows and faults, with the total of each."""
    lines = ["| configuration | bench | runs | thread-seconds |", "|---|---|---|---|"]
    for folder in folders:
        rows = configuration_seconds(folder)
        name = os.path.basename(os.path.normpath(folder))
        for what, runs, seconds in rows:
            lines.append(f"| {name} | {what} | {runs} | {seconds:.0f} |")
        lines.append(f"| {name} | total | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.0f} |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 -m rovant.runcost build/signoff/NAME [...]")
    try:
        print(table(argv))
    except MeasurementError as error:
        raise SystemExit(f"runcost: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
