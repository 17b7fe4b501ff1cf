import math

import numpy as np


def coherent_bin(points, frequency, rate):
    """Bin nearest the frequency whose cycle count shares no factor with the record length, so every sample
    falls on its own phase."""
    if not 0 < frequency < rate / 2:
        raise ValueError(f"a frequency of {frequency:g} Hz is not between 0 and half of {rate:g} Hz")
    nearest = int(round(frequency / rate * points))
    for distance in range(points):
        for candidate in (nearest - distance, nearest + distance):
            if 0 < candidate < points / 2 and math.gcd(candidate, points) == 1:
                return candidate
    raise ValueError(f"no coherent bin in a record of {points} points")


def sndr_db(record, signal_bin=None):
    """SNDR of a coherent record without a window: every bin but DC and the signal is noise and distortion."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("the record must be flat and hold at least 8 points")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")
    points = record.size
    power = np.abs(np.fft.fft(record)) ** 2
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:points // 2 + 1]))
    if not 0 < signal_bin < points / 2:
        raise ValueError(f"signal bin {signal_bin} is not between DC and Nyquist")
    signal = power[signal_bin] + power[points - signal_bin]
    noise = power.sum() - power[0] - signal
    if signal == 0:
        raise ValueError("the record holds no signal")
    if noise <= 0:
        return math.inf
    return float(10 * np.log10(signal / noise))


def ideal_sndr_db(bits, amplitude_dbfs=0.0):
    return 6.02 * bits + 1.76 + amplitude_dbfs
