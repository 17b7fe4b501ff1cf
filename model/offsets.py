import numpy as np

from model.parameters import ARRAYS, CHANNELS

LEVELS = 32
REPEATS = 16     # conversions a level and channel; one alone leaves 0.03 LSB rms of comparator noise in a mean


def shorted_levels(params, levels=LEVELS):
    """DC levels spread evenly over one LSB about mid-scale, the same for every channel."""
    middle = 3 * params.vref1_v / 4
    return middle + ((np.arange(levels) + 0.5) / levels - 0.5) * params.lsb_v


def shorted_record(converter, levels=LEVELS, repeats=REPEATS):
    """Each level on every channel in turn, in the converter's own order of channels and arrays, the whole
    sweep repeated."""
    held = np.tile(np.repeat(shorted_levels(converter.params, levels), CHANNELS), repeats)
    samples = np.arange(held.size)
    channels, arrays = samples % CHANNELS, samples % len(ARRAYS)
    return converter.convert(held, channels, arrays), channels


def channel_offsets(codes, channels):
    """Each channel's mean code less the mean over the channels, in LSB."""
    codes, channels = np.asarray(codes, dtype=float), np.asarray(channels)
    if codes.shape != channels.shape or codes.ndim != 1:
        raise ValueError("each code needs one channel")
    means = []
    for channel in range(CHANNELS):
        taken = codes[channels == channel]
        if taken.size == 0:
            raise ValueError(f"channel {channel} has no code in the shorted-input record")
        means.append(taken.mean())
    means = np.array(means)
    return means - means.mean()


def measure(converter, levels=LEVELS, repeats=REPEATS):
    return channel_offsets(*shorted_record(converter, levels, repeats))


def subtract(codes, channels, offsets):
    return np.asarray(codes, dtype=float) - np.asarray(offsets, dtype=float)[np.asarray(channels)]
