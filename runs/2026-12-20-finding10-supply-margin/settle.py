import sys

import numpy as np

READ = 4.6e-6
SAMPLE = READ + 1.29e-6
END = READ + 10e-6
BAND = 1e-4


def settle_ns(time, value):
    reference = np.interp(END, time, value)
    outside = (time >= READ) & (time <= END) & (np.abs(value - reference) > BAND)
    if not outside.any():
        sys.exit("inside the band from the start; nothing to time")
    last = np.nonzero(outside)[0][-1]
    return 1e9 * (time[last + 1] - READ)


data = np.loadtxt(sys.argv[1], skiprows=1)
if data.ndim != 2 or data.shape[1] != 3:
    sys.exit(f"{sys.argv[1]}: garbled")
time, out, gap = data[:, 0], data[:, 1], data[:, 2]
print(f"out_settle_ns = {settle_ns(time, out):.1f}")
print(f"gap_settle_ns = {settle_ns(time, gap):.1f}")
print(f"out_sample_to_end_uv = {1e6 * (np.interp(END, time, out) - np.interp(SAMPLE, time, out)):.1f}")
print(f"gap_sample_to_end_uv = {1e6 * (np.interp(END, time, gap) - np.interp(SAMPLE, time, gap)):.1f}")
