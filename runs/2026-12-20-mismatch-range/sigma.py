import math
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([a-z_]+_mv)\s*=\s*(\S+)\s*$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = VALUE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value) or match.group(1) in found:
                sys.exit(f"{log}: garbled {match.group(1)}")
            found[match.group(1)] = value
    return found


folder = Path(sys.argv[1])
names = sys.argv[2:]
logs = sorted(folder.glob("tt_sample_*/run.log"))
if len(logs) < 2:
    sys.exit(f"{folder}: {len(logs)} sample logs")
samples = [figures(log) for log in logs]
for name in names:
    values = [sample[name] for sample in samples if name in sample]
    if len(values) != len(samples):
        sys.exit(f"{name}: in {len(values)} of {len(samples)} samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    print(f"{name}: samples {len(values)}, mean {mean:.3f}, sigma {sigma:.3f}, least {min(values):.3f}, greatest {max(values):.3f}")
