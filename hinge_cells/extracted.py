import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ExtractedError(ValueError):
    pass


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise ExtractedError(f"{where}: can't read the value {text!r}")
    number, suffix = found.groups()
    suffix = suffix.lower()
    if suffix in ("", "f", "a", "p", "n", "u"):
        return float(number) * SUFFIXES.get(suffix, 1.0)
    raise ExtractedError(f"{where}: unknown unit {suffix!r} in {text!r}")


def net_of(node):
    """Magic names the pieces of a resistive net NET__*; they count as the net."""
    return node.split("__")[0]


def capacitance(path):
    """Total wiring capacitance of each net in an extracted netlist, in F:
    every capacitor to any other net counts once for each of its two nets."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no extracted netlist")
    totals = {}
    seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractedError(f"{path}:{number}: a capacitor needs two nodes and a value")
        first, second = net_of(fields[1]), net_of(fields[2])
        farads = value(fields[3], f"{path}:{number}")
        seen = True
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    if not seen:
        raise ExtractedError(f"{path}: no capacitor found")
    return totals


def mismatch_pct(totals, first, second):
    """Difference of two nets' capacitance in % of their mean."""
    for net in (first, second):
        if net not in totals:
            raise ExtractedError(f"net {net} has no extracted capacitance")
    mean = (totals[first] + totals[second]) / 2
    return abs(totals[first] - totals[second]) / mean * 100
