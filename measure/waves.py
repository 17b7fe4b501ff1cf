"""Reading ngspice wrdata tables and finding threshold crossings."""

import numpy as np


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: no table of {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: the table holds non-numbers")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value passes level in the given direction, interpolated linearly."""
    above = value >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    low, high = value[edges], value[edges + 1]
    return time[edges] + (level - low) / (high - low) * (time[edges + 1] - time[edges])


def sample(time, value, instants):
    return np.interp(instants, time, value)
