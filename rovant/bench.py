"""Command benches: the corner's header and netlist from signoff, decks written and run in the bench's folder."""

import os
import re
import subprocess

from rovant.ngspice import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def setting(name):
    """One SIGNOFF_* variable; a bench never runs without the one it needs."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise MeasurementError(f"SIGNOFF_{name} is not set")
    return value


def expand(path):
    """A project file with its root-relative .include lines replaced by the files' text."""
    try:
        with open(os.path.join(ROOT, path)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = _INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            out.extend(expand(match.group(1)).splitlines())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def deck_body(path):
    """A deck's text without its title and .end, its includes expanded, to follow a header."""
    lines = expand(path).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def compose(title, body, params):
    """A whole deck: the corner's header and cells from signoff, the body, and parameters that override."""
    header = setting("HEADER")
    netlist = setting("NETLIST")
    assignments = " ".join(f"{name}={value}" for name, value in params.items())
    return (f"{title}\n.include {header}\n.include {netlist}\n{body}"
            + (f".param {assignments}\n" if params else "") + ".end\n")


def run(deck, folder):
    """Run ngspice on a deck in its own folder; return the log. A failed or silent run raises.

    No time-out here: the bench's `minutes` in signoff's configuration bounds the whole command.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} in {folder}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "simulation(s) aborted" in lower or "timestep too small" in lower:
            raise MeasurementError(f"ngspice: {line.strip()} ({folder})")
    return log
