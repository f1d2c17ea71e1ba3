import sys

import numpy as np

path, start, end, band = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
data = np.loadtxt(path, skiprows=1)
if data.ndim != 2 or data.shape[1] != 2:
    sys.exit(f"{path}: garbled")
time, error = data[:, 0], data[:, 1]
window = (time >= start) & (time <= end)
outside = window & (np.abs(error) > band)
if not outside.any():
    sys.exit("the error is inside the band from the start; nothing to time")
last = np.nonzero(outside)[0][-1]
if last + 1 >= len(time) or time[last + 1] > end:
    sys.exit("the error does not settle inside the band before the window ends")
print(f"settle_ns = {1e9 * (time[last + 1] - start):.1f}")
print(f"error_at_end_uv = {1e6 * np.interp(end, time, error):.3f}")
