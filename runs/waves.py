import sys

import numpy as np


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"{path}: garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def at(wave, key, time):
    return float(np.interp(time, wave["time"], wave[key]))
