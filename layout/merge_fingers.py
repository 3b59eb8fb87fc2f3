"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

Magic extracts every finger as its own MOS instance (425 in the sensor channel against 65 schematic devices).
Fingers that share gate, bulk, model, length and finger width and join the same two nets are one device of
ng fingers: its width and its junction areas and perimeters are the sums, taken with each finger's source and
drain in the orientation of the first. Capacitors, resistors and every other line pass unchanged.

usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """An extracted netlist that can't be read as one."""


def value(text):
    match = _VALUE.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: value}) of a kit MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: {word!r} is not a parameter")
        key, text = word.split("=", 1)
        params[key.lower()] = value(text)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], words[1:5], words[5].lower(), params


def merge(lines):
    """The netlist's lines with parallel fingers merged, in the order of each device's first finger."""
    out = []
    devices = {}
    for line in joined(lines):
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        if params.get("ng", 1) != 1 or params.get("m", 1) != 1:
            raise NetlistError(f"{name}: already a multi-finger device")
        key = (gate, bulk, model, params["l"], params["w"], frozenset((drain, source)))
        device = devices.get(key)
        if device is None:
            device = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "ng": 0,
                      "w": 0.0, "l": params["l"], "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                      "rest": {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            devices[key] = device
            out.append(device)
        same = drain == device["nets"][0]
        device["ng"] += 1
        device["w"] += params["w"]
        device["ad"] += params["ad"] if same else params["as"]
        device["as"] += params["as"] if same else params["ad"]
        device["pd"] += params["pd"] if same else params["ps"]
        device["ps"] += params["ps"] if same else params["pd"]
    return [line if isinstance(line, str) else card(line) for line in out]


def card(device):
    params = " ".join(f"{key}={device[key]:.6g}" for key in ("w", "l", "ng", "ad", "as", "pd", "ps"))
    rest = " ".join(f"{key}={number:g}" for key, number in device["rest"].items())
    return " ".join([device["name"], *device["nets"], device["model"], params, rest]).rstrip()


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in joined(lines) if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers merged by layout/merge_fingers.py: "
                     f"{before} MOS fingers as {after} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
