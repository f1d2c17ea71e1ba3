import re
import sys

import numpy

# held less true peak over the 36 amplitudes of peak, peak_a, peak_b and peak_c, and the INL over all
out, corner = sys.argv[1], sys.argv[2]
true, held = [], []
for bench in ("peak", "peak_a", "peak_b", "peak_c"):
    text = open(f"{out}/spec/{bench}/{corner}/run.log").read()
    values = dict(re.findall(r"(?m)^((?:out|true)_\d)\s*=\s*(\S+)", text))
    for k in range(1, 10):
        true.append(float(values[f"true_{k}"]))
        held.append(float(values[f"out_{k}"]))
x, y = numpy.array(true), numpy.array(held)
slope, offset = numpy.polyfit(x, y, 1)
span = 0.8
print(f"{corner}: {len(x)} amplitudes, INL {numpy.max(numpy.abs(y - slope * x - offset)) / span * 100:.3f} %, "
      f"error {numpy.max(numpy.abs(y - x)) / span * 100:.3f} %")
