import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from waves import at, load


wave = load(sys.argv[1])
time = wave["time"]
lift = wave["v(xdut.lift)"]
pulse = (time >= 11.0e-6) & (time <= 11.6e-6)

# in far below ch: 1.9 us after the peak, wr still high
low_x = 13.45e-6
print(f"low_x_in_v = {at(wave, 'v(in)', low_x):.5f}")
print(f"low_x_ch_v = {at(wave, 'v(xdut.ch)', low_x):.5f}")
print(f"low_x_x_v = {at(wave, 'v(xdut.x)', low_x):.4f}")
print(f"low_x_lift_v = {at(wave, 'v(xdut.lift)', low_x):.5f}")
print(f"low_x_i_m1_pa = {1e12 * at(wave, 'im1', low_x):.3f}")
print(f"low_x_wxc_v = {at(wave, 'v(xdut.wxc)', low_x):.4f}")
print(f"low_x_m1d_v = {at(wave, 'v(xdut.m1d)', low_x):.4f}")

wait = 10.0e-6
print(f"wait_x_v = {at(wave, 'v(xdut.x)', wait):.4f}")
print(f"wait_lift_v = {at(wave, 'v(xdut.lift)', wait):.5f}")
print(f"wait_i_m1_pa = {1e12 * at(wave, 'im1', wait):.3f}")

largest = np.argmax(np.where(pulse, wave["im1"], -1))
print(f"imax_t_us = {1e6 * time[largest]:.4f}")
print(f"imax_i_m1_ua = {1e6 * wave['im1'][largest]:.4f}")
print(f"imax_x_v = {wave['v(xdut.x)'][largest]:.4f}")
print(f"imax_lift_v = {lift[largest]:.5f}")
print(f"pulse_lift_max_v = {np.max(np.where(pulse, lift, -9)):.5f}")
print(f"pulse_lift_min_v = {np.min(np.where(pulse, lift, 9)):.5f}")
print(f"rise_at_imax_mv = {1e3 * (lift[largest] - at(wave, 'v(xdut.lift)', low_x)):.3f}")
print(f"rise_max_mv = {1e3 * (np.max(np.where(pulse, lift, -9)) - at(wave, 'v(xdut.lift)', low_x)):.3f}")

# ch from just after the peak to just before wr falls
print(f"ch_after_peak_mv = {1e3 * (at(wave, 'v(xdut.ch)', 13.54e-6) - at(wave, 'v(xdut.ch)', 11.75e-6)):.4f}")
