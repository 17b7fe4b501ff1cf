"""Judges the codes of the whole-circuit sine run against an ideal quantizer of the source sine."""

import os
import sys

import numpy as np

from measure import waves

BITS = 7
PERIOD_CLOCKS = 3
LATENCY_CLOCKS = 9
GROUP_WEIGHTS = (0.5, 0.25, 0.25)   # MSB, LSB and offset groups of the stage-1 array


def ideal_code(voltage, vref1):
    """Straight-binary code of an ideal quantizer spanning vref1/4 to 5*vref1/4, transitions at whole LSBs."""
    lsb = vref1 / 2**BITS
    code = np.floor((np.asarray(voltage, dtype=float) - vref1 / 4) / lsb)
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def aperture_delay(source_slope, source_value, tracked_value):
    """Delay of the tracked voltage behind the source, by least squares over all samples.

    Each sample gives source(t) - tracked(t) = slope(t) * delay to first order, so samples near the sine's
    peaks weigh little. The codes play no part."""
    slope = np.asarray(source_slope, dtype=float)
    lag = np.asarray(source_value, dtype=float) - np.asarray(tracked_value, dtype=float)
    if slope.size == 0 or np.sum(slope**2) == 0:
        raise ValueError("no sample has a slope to measure the aperture delay on")
    return float(np.sum(slope * lag) / np.sum(slope**2))


def top_plate_gain(bottom_steps, top_steps):
    """Gain from the array's weighted bottom-plate step to the top plate, by least squares with a constant.

    Each row of bottom_steps holds one sample's steps of the MSB, LSB and offset groups (weights 1/2, 1/4 and
    1/4 of the array). The constant takes the release pedestal, which is the same for every sample."""
    steps = np.asarray(bottom_steps, dtype=float)
    top = np.asarray(top_steps, dtype=float)
    if steps.ndim != 2 or steps.shape[1] != len(GROUP_WEIGHTS) or steps.shape[0] != top.size or top.size < 3:
        raise ValueError("each sample needs its three group steps and its top-plate step")
    weighted = steps @ np.array(GROUP_WEIGHTS)
    if np.ptp(weighted) == 0:
        raise ValueError("the bottom-plate steps do not vary, so the gain is undefined")
    (gain, _), *_ = np.linalg.lstsq(np.c_[weighted, np.ones_like(weighted)], top, rcond=None)
    if not 0 < gain <= 1:
        raise ValueError(f"a top-plate gain of {gain:.4g} is not a capacitive divider")
    return float(gain)


def held_voltage(bottom, top, vcm, gain):
    """Input held on the array when its top plate opens, referred to the bottom plate.

    The top plate's departure from VCM is charge on the whole top node, whose capacitance is the array's
    divided by the gain."""
    return np.asarray(bottom, dtype=float) - (np.asarray(top, dtype=float) - np.asarray(vcm, dtype=float)) / gain


def uniform_instants(edges, releases):
    """Sampling instants spaced exactly as the clock edges, with the mean release delay of the run."""
    edges, releases = np.asarray(edges, dtype=float), np.asarray(releases, dtype=float)
    if edges.shape != releases.shape or edges.size == 0:
        raise ValueError("each sample needs one clock edge and one release instant")
    return edges + np.mean(releases - edges)


def worst_error(codes, ideal):
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise ValueError("codes and ideal codes must pair up")
    return int(np.max(np.abs(codes - ideal)))


def judge(table, vdd, vref1, samples):
    """Figures of one run, from its table of waveforms."""
    time = table["time"]
    threshold = vdd / 2
    edges = waves.crossings(time, table["v(clk_pin)"], threshold)
    valid = waves.crossings(time, table["v(dvalid)"], threshold)
    if valid.size < samples:
        raise ValueError(f"only {valid.size} codes came out, {samples} wanted")
    valid = valid[:samples]
    period = np.median(np.diff(edges))

    codes, sample_edges, releases, channels = [], [], [], []
    release_times = [waves.crossings(time, table[f"v(xcore.xs1_{channel}.xrt.gate)"], threshold) for channel in range(3)]
    for instant in valid:
        strobe = instant + period / 2
        bits = [int(waves.sample(time, table[f"v(dout{bit})"], strobe) > threshold) for bit in range(BITS)]
        codes.append(sum(bit << index for index, bit in enumerate(bits)))
        output_edge = edges[edges < instant][-1]
        edge = output_edge - LATENCY_CLOCKS * period
        # The gate also falls in the low phase of each track cycle and rises at a pre-track cycle's end, so a
        # release counts only near this edge and when the plate is still open in the low phase that follows.
        near = [(abs(found - edge), channel, found) for channel in range(3) for found in release_times[channel]
                if -period / 4 < found - edge < period / 2
                and waves.sample(time, table[f"v(xcore.xs1_{channel}.xrt.gate)"], found + 0.75 * period) > threshold]
        if len(near) != 1:
            raise ValueError(f"the sample of the clock edge at {edge * 1e9:.3f} ns has {len(near)} top-plate releases")
        _, channel, release = near[0]
        sample_edges.append(edge)
        releases.append(release)
        channels.append(channel)

    # Top-plate gain from the first trial, read just before the comparator's first evaluation
    releases = np.array(releases)
    settled = np.array(sample_edges) + period / 2 - 0.1e-9
    node = lambda channel, name: table[f"v(xcore.xs1_{channel}.bottom_{name})" if name != "top" else f"v(xcore.top{channel})"]
    step = lambda name: np.array([waves.sample(time, node(channel, name), after) - waves.sample(time, node(channel, name), before)
                                  for channel, before, after in zip(channels, releases, settled)])
    gain = top_plate_gain(np.c_[step("msb"), step("lsb"), step("offset")], step("top"))

    bottom = np.array([waves.sample(time, node(channel, "msb"), release) for channel, release in zip(channels, releases)])
    top = np.array([waves.sample(time, node(channel, "top"), release) for channel, release in zip(channels, releases)])
    tracked = held_voltage(bottom, top, waves.sample(time, table["v(xcore.vcm)"], releases), gain)

    source = table["v(vin_src)"]
    slope = np.gradient(source, time)
    delay = aperture_delay(waves.sample(time, slope, releases), waves.sample(time, source, releases), tracked)
    instants = uniform_instants(sample_edges, releases)
    ideal = ideal_code(waves.sample(time, source, instants - delay), vref1)

    decisions = edges[edges > sample_edges[0]] - period / 2
    reference = waves.sample(time, table["v(vref1_pin)"] - table["v(vss_pin)"], decisions)
    return {
        "max_code_error": worst_error(codes, ideal),
        "aperture_ns": delay * 1e9,
        "top_plate_gain": gain,
        "skew_ps": float(np.max(np.abs(releases - instants))) * 1e12,
        "vref1_excursion_mv": float(np.max(np.abs(reference - vref1))) * 1e3,
        "codes": codes,
        "ideal": ideal.tolist(),
        "channels": channels,
        "instants": instants.tolist(),
        "releases": releases.tolist(),
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, vref1 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF1"])
    figures = judge(waves.read_table(os.path.join(folder, "sine.dat")), vdd, vref1, samples=48)
    print("codes " + " ".join(map(str, figures.pop("codes"))))
    print("ideal " + " ".join(map(str, figures.pop("ideal"))))
    for name in ("channels", "instants", "releases"):
        figures.pop(name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
