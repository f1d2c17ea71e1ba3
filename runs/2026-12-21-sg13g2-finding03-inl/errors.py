import math
import re
import sys

VALUE = re.compile(r"^(out|true|chw|ch)_([1-9][0-9]*) = (\S+)$")


def read(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = VALUE.match(line.strip())
            if not match:
                continue
            key = match.group(1), int(match.group(2))
            value = float(match.group(3))
            if key in values or not math.isfinite(value):
                sys.exit(f"{path}: {match.group(1)}_{match.group(2)} twice or not a number")
            values[key] = value
    pulses = sorted({index for _, index in values})
    if not pulses or pulses != list(range(1, len(pulses) + 1)):
        sys.exit(f"{path}: no pulses, or pulses missing")
    for index in pulses:
        for kind in ("out", "true", "chw", "ch"):
            if (kind, index) not in values:
                sys.exit(f"{path}: {kind}_{index} missing")
    return values, pulses


if len(sys.argv) != 2:
    sys.exit("usage: errors.py RUN_LOG")
values, pulses = read(sys.argv[1])
print("pulse  error   ch before wr falls - true   ch at sample - before   out - ch at sample   (mV)")
for k in pulses:
    out, true, before, sample = (values[kind, k] for kind in ("out", "true", "chw", "ch"))
    print(f"{k:5d} {1e3 * (out - true):+8.3f} {1e3 * (before - true):+27.3f} "
          f"{1e3 * (sample - before):+23.3f} {1e3 * (out - sample):+20.3f}")
