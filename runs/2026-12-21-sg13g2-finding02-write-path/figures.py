import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waves import at, load


wave = load(sys.argv[1])
capacitance = float(sys.argv[2])
vdd = 1.2
time = wave["time"]
pulse = (time >= 11.0e-6) & (time <= 11.6e-6)

slope = np.gradient(wave["v(in)"], time)
into_ch = capacitance * np.gradient(wave["v(xdut.ch)"], time)
largest = np.argmax(np.where(pulse, wave["im1"], -1))
t_imax = time[largest]
print(f"i_m1_max_ua = {1e6 * wave['im1'][largest]:.4f}")
print(f"t_i_m1_max_us = {1e6 * t_imax:.4f}")
print(f"i_ch_max_ua = {1e6 * np.max(np.where(pulse, into_ch, -1)):.4f}")
print(f"ch_slope_need_ua = {1e6 * capacitance * np.max(np.where(pulse, slope, 0)):.4f}")
print(f"t_in_slope_max_us = {1e6 * time[np.argmax(np.where(pulse, slope, 0))]:.4f}")

for label, instant in (("imax", t_imax), ("peak", 11.55e-6)):
    print(f"{label}_in_v = {at(wave, 'v(in)', instant):.5f}")
    print(f"{label}_ch_v = {at(wave, 'v(xdut.ch)', instant):.5f}")
    print(f"{label}_in_minus_ch_mv = {1e3 * (at(wave, 'v(in)', instant) - at(wave, 'v(xdut.ch)', instant)):.3f}")
    print(f"{label}_i_m1_ua = {1e6 * at(wave, 'im1', instant):.4f}")
    print(f"{label}_m1_over_md = {at(wave, 'im1', instant) / at(wave, 'imd', instant):.4f}")
    print(f"{label}_md_minus_lift_v = {at(wave, 'v(xdut.md)', instant) - at(wave, 'v(xdut.lift)', instant):.4f}")
    print(f"{label}_m1_vsd_v = {vdd - at(wave, 'v(xdut.m1d)', instant):.4f}")
    print(f"{label}_s1_v = {at(wave, 'v(xdut.m1d)', instant) - at(wave, 'v(xdut.ch)', instant):.4f}")

gate = wave["v(xdut.md)"] - wave["v(xdut.lift)"]
lowest = np.argmin(np.where(pulse, gate, 9))
print(f"md_minus_lift_min_v = {gate[lowest]:.4f}")
print(f"t_md_minus_lift_min_us = {1e6 * time[lowest]:.4f}")
print(f"held_ch_v = {at(wave, 'v(xdut.ch)', 13.5e-6):.5f}")

# the x detector opens S1A once the write loop stops
opened = (time > 11.3e-6) & (wave["v(xdut.wxc)"] < vdd / 2)
if opened.any():
    print(f"t_s1a_open_us = {1e6 * time[np.argmax(opened)]:.4f}")
else:
    print("t_s1a_open_us = none")
