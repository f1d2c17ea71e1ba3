import argparse
import math
import re
import sys

VALUE = re.compile(r"^(out|true|chw|ch)_([1-9][0-9]*) = (\S+)$")
KINDS = ("out", "true", "chw", "ch")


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
    missing = [f"{kind}_{index}" for index in pulses for kind in KINDS if (kind, index) not in values]
    if missing:
        sys.exit(f"{path}: {', '.join(missing)} missing")
    return values, pulses


parser = argparse.ArgumentParser(description="pulse by pulse, the other run's out, chw and ch less the base run's, in mV")
parser.add_argument("base")
parser.add_argument("other")
parser.add_argument("--pairs", help="OTHER:BASE pulse numbers, comma separated (default: the same numbers)")
args = parser.parse_args()

base, base_pulses = read(args.base)
other, other_pulses = read(args.other)
if args.pairs:
    pairs = [tuple(int(number) for number in pair.split(":")) for pair in args.pairs.split(",")]
else:
    pairs = [(k, k) for k in other_pulses]
for k, j in pairs:
    if k not in other_pulses or j not in base_pulses:
        sys.exit(f"pulse pair {k}:{j} is not in both runs")
    if other["true", k] != base["true", j]:
        sys.exit(f"pulse {k} of {args.other} and pulse {j} of {args.base} have different true peaks")

print("pulse  true peak (V)   out   ch before wr falls   ch at sample   (mV)")
largest = 0.0
for k, j in pairs:
    out, before, sample = (1e3 * (other[kind, k] - base[kind, j]) for kind in ("out", "chw", "ch"))
    largest = max(largest, abs(out))
    print(f"{k:5d} {other['true', k]:15.4f} {out:+7.3f} {before:+20.3f} {sample:+14.3f}")
print(f"largest_out_difference_mv = {largest:.3f}")
