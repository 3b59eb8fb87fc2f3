"""Reading what ngspice writes: wrdata tables and 'name = value' lines."""

import math
import re
import sys

import numpy as np


class MeasurementError(RuntimeError):
    """A simulation output that is missing, garbled or can't give the figure asked for."""


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUMBER})\s*$")


def read_table(path, names):
    """Read a wrdata file of len(names) vectors against one scale.

    wrdata writes a (scale, value) pair of columns for every vector; the scales must agree.
    Returns (scale, {name: values}).
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no simulation output: {path}: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"empty simulation output: {path}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)} for {', '.join(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values in the simulation output")
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], scale, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(scale))):
            raise MeasurementError(f"{path}: vectors are not on one scale")
    if len(scale) < 2 or np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the scale is not increasing")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_figures(text):
    """The 'name = number' lines of a log, as a dict; a name given twice must agree."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        if name in found and found[name] != value:
            raise MeasurementError(f"{name} given twice: {found[name]} and {value}")
        found[name] = value
    return found


def require(found, *names):
    """The named figures from read_figures, or an error naming the first one missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no figure {missing[0]} in the simulation output")
    return [found[name] for name in names]


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_SPICE_NUMBER = re.compile(rf"^\s*({_NUMBER})(meg|[fpnumkgt])?[a-z]*\s*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as '-6n', '10u' or '1.2', as a float."""
    match = _SPICE_NUMBER.match(text or "")
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * _SUFFIX.get(suffix, 1.0)


def run_command(name, main):
    """Run a bench's main(); a measurement error ends it with a message and a non-zero exit, never a figure."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
