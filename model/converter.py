import dataclasses

import numpy as np

from model.parameters import ARRAYS, CHANNELS
from model.spectrum import coherent_bin

BOLTZMANN = 1.380649e-23
BITS = 7
STAGE1_UNITS = {"msb": 16, "lsb": 8, "offset": 8}   # Cu2 units a group, Cu1 = 8 Cu2
STAGE2_UNITS = (16, 8, 4, 2, 1)                     # moved by the LSB trials in this order
TERMINATION = 1
ARRAY_UNITS = 32                                    # both arrays and Hi
CLEARANCE = 4                                       # bins between the sine and fs/3


# CHARGE REDISTRIBUTION
def stage1_top(held, msb, lsb, offset, node, b6, b5, vref1):
    """Stage-1 top plate less VCM. The top opened at VCM with every bottom on the held input, and the bottoms
    now sit on the trial state; node is the array and whatever else loads the top plate."""
    return (offset * vref1 + msb * vref1 * b6 + lsb * vref1 * b5 - (msb + lsb + offset) * held) / node


def stage2_top(moved, node, vref2):
    """Stage-2 top plate less VCM with the moved capacitance on VSS and the rest on VREF2."""
    return -vref2 * moved / node


def stage1_port(params):
    """Capacitance on the stage-1 top node beside the array, from the port gain."""
    return ARRAY_UNITS * params.unit_ff * 1e-15 * (1 / params.port_gain - 1)


def stage2_port(params):
    """Capacitance of the port-2 node beside each stage-2 array (mux path ends and wire). A measured stage-2 gain
    sets it, otherwise the parameter file does."""
    if params.stage2_gain_pct is None:
        return np.full(len(ARRAYS), params.port_capacitance_ff * 1e-15)
    alpha2 = params.port_gain * (1 + np.array([params.stage2_gain_pct[name] for name in ARRAYS]) / 100)
    return ARRAY_UNITS * params.unit_ff * 1e-15 * (1 / alpha2 - 1)


def draw_units(rng, shape, sigma):
    """Relative capacitance of every unit, each its own draw."""
    return 1 + sigma * rng.standard_normal(shape)


def stage2_groups(units):
    """Capacitance of each binary group and of the termination, from the last axis of units."""
    edges = np.cumsum((0,) + STAGE2_UNITS + (TERMINATION,))
    return np.stack([units[..., start:stop].sum(axis=-1) for start, stop in zip(edges[:-1], edges[1:])], axis=-1)


def array_index(arrays):
    arrays = np.asarray(arrays)
    if arrays.dtype.kind in "US":
        unknown = set(arrays.ravel().tolist()) - set(ARRAYS)
        if unknown:
            raise ValueError(f"unknown stage-2 array {sorted(unknown)}, expected {ARRAYS}")
        return (arrays == ARRAYS[1]).astype(int)
    if arrays.dtype.kind not in "iu" or np.any((arrays < 0) | (arrays >= len(ARRAYS))):
        raise ValueError(f"stage-2 arrays must be 0 (up), 1 (down) or their names, found {arrays!r}")
    return arrays.astype(int)


def channel_index(channels):
    channels = np.asarray(channels)
    if channels.dtype.kind not in "iu" or np.any((channels < 0) | (channels >= CHANNELS)):
        raise ValueError(f"channels must be 0 to {CHANNELS - 1}, found {channels!r}")
    return channels.astype(int)


def ideal_code(held, vref1):
    lsb = vref1 / 2**BITS
    return np.clip(np.floor((np.asarray(held, dtype=float) - vref1 / 4) / lsb), 0, 2**BITS - 1).astype(int)


@dataclasses.dataclass
class SineRecord:
    codes: np.ndarray
    channels: np.ndarray
    arrays: np.ndarray
    held: np.ndarray
    signal_bin: int
    frequency_hz: float


class Converter:
    def __init__(self, params, seed, mismatch=True, noise=True):
        self.params = params
        self.mismatch = mismatch
        self.noise = noise
        mismatch_stream, noise_stream = np.random.SeedSequence(seed).spawn(2)
        draws = np.random.default_rng(mismatch_stream)
        self.rng = np.random.default_rng(noise_stream)
        unit = params.unit_ff * 1e-15
        sigma = params.unit_mismatch_pct / 100 if mismatch else 0.0

        # Every draw is taken whether used or not, so a fixed figure leaves the others unchanged.
        # STAGE 1, one row a channel
        self.stage1_units = {group: unit * draw_units(draws, (CHANNELS, count), sigma)
                             for group, count in STAGE1_UNITS.items()}
        self.msb, self.lsb, self.offset = (self.stage1_units[group].sum(axis=1) for group in STAGE1_UNITS)
        self.stage1_array = self.msb + self.lsb + self.offset
        self.stage1_node = self.stage1_array + stage1_port(params)

        # STAGE 2, one row an array
        self.stage2_units = unit * draw_units(draws, (len(ARRAYS), ARRAY_UNITS), sigma)
        self.stage2_groups = stage2_groups(self.stage2_units)
        self.stage2_array = self.stage2_units.sum(axis=1)
        self.stage2_node = self.stage2_array + stage2_port(params)

        # COMPARATOR THRESHOLDS
        # Rows are channels, columns the MSB phase and the LSB phase at stage-2 codes 0 and 31, in volts.
        offsets = params.offset_sigma_mv * draws.standard_normal(CHANNELS)
        shifts = params.shift_sigma_mv * draws.standard_normal((CHANNELS, 2))
        nominal = params.nominal_thresholds_mv
        if not mismatch:
            offsets, shifts = np.zeros_like(offsets), np.zeros_like(shifts)
        msb = nominal["msb"] + offsets
        lsb0 = msb + nominal["lsb0"] - nominal["msb"] + shifts[:, 0]
        lsb31 = msb + nominal["lsb31"] - nominal["msb"] + shifts[:, 1]
        thresholds = np.c_[msb, lsb0, lsb31]
        for channel, fixed in enumerate(params.channel_thresholds_mv):
            if fixed is not None:
                thresholds[channel] = [fixed["msb"], fixed["lsb0"], fixed["lsb31"]]
        self.thresholds = thresholds * 1e-3

        # NOISE
        kt = BOLTZMANN * (params.temperature_c + 273.15)
        self.stage1_ktc = np.sqrt(kt / self.stage1_node)
        self.hi_ktc = np.sqrt(kt / self.stage1_node)     # Hi is 32 units behind the same release cell
        self.stage2_ktc = np.sqrt(kt / self.stage2_node)
        self.comparator_noise = params.noise_mv * 1e-3

    def use_stage2_groups(self, array, groups):
        """Sets one array's group capacitances (16, 8, 4, 2, 1 and the termination, in farads), for weights
        measured on the circuit. The port-2 capacitance beside the array stays."""
        groups = np.asarray(groups, dtype=float)
        if groups.shape != (len(STAGE2_UNITS) + 1,) or not np.all(groups > 0):
            raise ValueError(f"an array needs {len(STAGE2_UNITS) + 1} positive group capacitances")
        port = self.stage2_node[array] - self.stage2_array[array]
        self.stage2_groups[array] = groups
        self.stage2_array[array] = groups.sum()
        self.stage2_node[array] = groups.sum() + port

    @property
    def port_gains(self):
        return self.stage1_array / self.stage1_node

    @property
    def stage2_gains(self):
        return self.stage2_array / self.stage2_node

    def gaussian(self, sigma, count):
        if not self.noise:
            return np.zeros(count)
        return sigma * self.rng.standard_normal(count)

    def held(self, source, instants, channels):
        """Input held by each sample's channel: the source at its own release instant less the aperture delay."""
        instants = np.asarray(instants, dtype=float)
        channels = channel_index(channels)
        if instants.shape != channels.shape:
            raise ValueError("each instant needs one channel")
        skew = np.array(self.params.skew_ps) * 1e-12
        return np.asarray(source(instants + skew[channels] - self.params.aperture_ns * 1e-9), dtype=float)

    def convert(self, held_inputs, channels, arrays):
        held = np.asarray(held_inputs, dtype=float)
        channels = channel_index(channels)
        arrays = array_index(arrays)
        if not held.shape == channels.shape == arrays.shape or held.ndim != 1:
            raise ValueError("held inputs, channels and arrays must be flat and of one length")
        if not np.all(np.isfinite(held)):
            raise ValueError("a held input is not a number")
        count = held.size
        vref1, vref2 = self.params.vref1_v, self.params.vref2_v
        msb_threshold, lsb0_threshold, lsb31_threshold = self.thresholds[channels].T

        def decide(port1, port2, threshold):
            """True when port 1 is below port 2, which keeps the bit."""
            return port1 - port2 - threshold + self.gaussian(self.comparator_noise, count) < 0

        # MSB PHASE
        groups = self.msb[channels], self.lsb[channels], self.offset[channels], self.stage1_node[channels]
        sampled = self.gaussian(self.stage1_ktc[channels], count)
        hi = self.gaussian(self.hi_ktc[channels], count)
        b6 = decide(stage1_top(held, *groups, 1, 0, vref1) + sampled, hi, msb_threshold).astype(int)
        b5 = decide(stage1_top(held, *groups, b6, 1, vref1) + sampled, hi, msb_threshold).astype(int)
        residue = stage1_top(held, *groups, b6, b5, vref1) + sampled

        # LSB PHASE
        units = self.stage2_groups[arrays]
        node = self.stage2_node[arrays]
        precharge = self.gaussian(self.stage2_ktc[arrays], count)
        moved = np.zeros(count)
        code = np.zeros(count, dtype=int)
        for index, weight in enumerate(STAGE2_UNITS):
            trial = moved + units[:, index]
            threshold = lsb0_threshold + (lsb31_threshold - lsb0_threshold) * (code + weight) / 31
            keep = decide(residue, stage2_top(trial, node, vref2) + precharge, threshold)
            moved = np.where(keep, trial, moved)
            code += weight * keep

        return 32 * (2 * b6 + b5) + code

    def convert_sine(self, points=4096, frequency=None, amplitude_dbfs=-0.1):
        """A coherent sine about mid-scale, at the bin nearest the frequency.

        The default tone sits CLEARANCE bins below fs/3. The channel offsets put a tone at fs/3 and the skews put
        theirs at fs/3 - f, so a tone at fs/3 itself would take most of the offset spur into its own bin and the
        skew spur into DC, and the SNDR would not see them."""
        rate = self.params.sample_rate_hz
        if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 64:
            raise ValueError(f"points must be a whole number of at least 64, found {points!r}")
        if frequency is None:
            frequency = rate / CHANNELS - CLEARANCE * rate / points
        signal_bin = coherent_bin(points, frequency, rate)
        frequency = signal_bin * rate / points
        vref1 = self.params.vref1_v
        amplitude = vref1 / 2 * 10 ** (amplitude_dbfs / 20)

        def source(time):
            return 3 * vref1 / 4 + amplitude * np.sin(2 * np.pi * frequency * time)

        samples = np.arange(points)
        channels, arrays = samples % CHANNELS, samples % len(ARRAYS)
        held = self.held(source, samples / rate, channels)
        return SineRecord(self.convert(held, channels, arrays), channels, arrays, held, signal_bin, frequency)

