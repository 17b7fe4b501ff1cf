"""First code of each channel after a reset, with the input just below a transition, against an ideal quantizer.

Each case is one whole-circuit transient from reset with VSS through four bond wires. Samples 0 to 2 are the first
conversions of channels 0, 1 and 2. Samples 3 to 5 are the second conversions and give the run's top-plate gain and
aperture delay, so that a slope's ideal code is taken with the aperture delay of later conversions.

A fourth run holds one DC level near the top of the range through all six samples, where the top plate of a channel
that has not converted yet would rise furthest in its first track cycle."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import converter, session, sine, waves

TRANSITIONS = (47, 64, 96)          # each channel's first sample sits just below one of these
LATER_LEVELS_LSB = (20.5, 64.5, 108.5)
BELOW_LSB = 0.2                     # aim; a placement outside 0.1 to 0.3 LSB below fails the case
SLOPES = {"dc": 0, "falling": -1, "rising": 1}
TOP_LSB = 124.62                    # the top run's level, 0.38 LSB below transition 125

# The steepest point of the sine bench's input, -0.1 dBFS at 17/48 of the sample rate
SLOPE = 2 * math.pi * (17 / 48 * converter.FCLK / 3) * 0.6 * 10 ** (-0.1 / 20)
BEFORE, AFTER = 1.5e-9, 1.0e-9      # the ramp through each sample's level
AIM = -0.08e-9                      # first guess of release less aperture delay after the edge, -0.07 to -0.09 ns
STOP = converter.sample_edge(6)     # the code of sample 2 is strobed half a clock after its DVALID
TOP_STOP = converter.sample_edge(9) # and that of sample 5

SAVED = (converter.SAVED + ["v(vin_src)", "v(xcore.vcm)"]
         + [f"v(xcore.xs1_{channel}.{node})" for channel in range(3)
            for node in ("xrt.gate", "bottom_msb", "bottom_lsb", "bottom_offset")]
         + [f"v(xcore.top{channel})" for channel in range(3)])


def transition_level(code, vref1):
    return vref1 / 4 + code * vref1 / 128


def levels(vref1):
    """Input level of samples 0 to 5 in volts."""
    lsb = vref1 / 128
    first = [transition_level(code, vref1) - BELOW_LSB * lsb for code in TRANSITIONS]
    return first + [vref1 / 4 + level * lsb for level in LATER_LEVELS_LSB]


def dc_points(targets):
    """Each level held from just after the previous sampling edge, once that top plate has opened."""
    points = [(0.0, targets[0])]
    for sample in range(1, len(targets)):
        moved = converter.sample_edge(sample - 1) + converter.SETTLE
        points += [(moved, targets[sample - 1]), (moved + 0.1e-9, targets[sample])]
    return points


def ramp_points(targets, slope, aim):
    """A ramp of the given slope through each level at its sampling edge plus aim, joined by straight lines."""
    points = []
    for sample, level in enumerate(targets):
        instant = converter.sample_edge(sample) + aim
        points += [(instant - BEFORE, level - slope * BEFORE), (instant + AFTER, level + slope * AFTER)]
    return [(0.0, points[0][1])] + points


def source_line(points):
    return "VSIG vin_src 0 pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def releases(table, vdd):
    """Top-plate release of samples 0 to 5. A channel also opens its plate at the end of its pre-track cycle, so a
    release counts only near the sample's edge and when the plate stays open through the low phase that follows."""
    time, found = table["time"], []
    for sample in range(6):
        edge, gate = converter.sample_edge(sample), table[f"v(xcore.xs1_{sample % 3}.xrt.gate)"]
        near = [instant for instant in waves.crossings(time, gate, vdd / 2)
                if -converter.TCLK / 4 < instant - edge < converter.TCLK / 2
                and waves.sample(time, gate, instant + 0.75 * converter.TCLK) > vdd / 2]
        if len(near) != 1:
            raise ValueError(f"sample {sample} has {len(near)} top-plate releases")
        found.append(near[0])
    return np.array(found)


def held_inputs(table, release):
    """Input held by every sample, with the top-plate gain taken from the second conversions."""
    time = table["time"]
    node = lambda sample, name: table[f"v(xcore.top{sample % 3})" if name == "top"
                                      else f"v(xcore.xs1_{sample % 3}.bottom_{name})"]
    settled = [converter.sample_edge(sample) + converter.TCLK / 2 - 0.1e-9 for sample in range(6)]
    step = lambda name, samples: np.array([waves.sample(time, node(sample, name), settled[sample])
                                           - waves.sample(time, node(sample, name), release[sample])
                                           for sample in samples])
    later = range(3, 6)
    gain = sine.top_plate_gain(np.c_[step("msb", later), step("lsb", later), step("offset", later)],
                               step("top", later))
    bottom = np.array([waves.sample(time, node(sample, "msb"), release[sample]) for sample in range(6)])
    top = np.array([waves.sample(time, node(sample, "top"), release[sample]) for sample in range(6)])
    return sine.held_voltage(bottom, top, waves.sample(time, table["v(xcore.vcm)"], release), gain)


def lags(table, vdd):
    """Slope of the source and its excess over the held input at the release of samples 3 to 5."""
    time, source = table["time"], table["v(vin_src)"]
    release = releases(table, vdd)
    tracked = held_inputs(table, release)
    later = slice(3, 6)
    return (waves.sample(time, np.gradient(source, time), release[later]),
            waves.sample(time, source, release[later]) - tracked[later])


def aperture_delay(slopes, lags):
    """Delay of the held input behind the source, by least squares with a constant.

    The top plate's release pedestal shifts every held input alike, so the constant takes it, and the slopes must
    come in both signs for the two to part."""
    slopes, lags = np.concatenate(slopes), np.concatenate(lags)
    if slopes.size != lags.size or slopes.size < 3 or not (np.any(slopes > 0) and np.any(slopes < 0)):
        raise ValueError("the aperture delay needs samples on rising and falling slopes")
    (delay, _), *_ = np.linalg.lstsq(np.c_[slopes, np.ones_like(slopes)], lags, rcond=None)
    return float(delay)


def judge(table, vdd, vref1, delay):
    """Codes, ideal codes and placements below the transition of samples 0 to 2, and release less delay from the
    sampling edge."""
    time, lsb = table["time"], vref1 / 128
    codes = converter.read_codes(table, vdd, time[-1])
    if any(sample not in codes for sample in range(3)):
        raise ValueError(f"the first codes did not all come out: {codes}")
    release = releases(table, vdd)[:3]
    value = waves.sample(time, table["v(vin_src)"], release - delay)
    below = np.array([(transition_level(code, vref1) - level) / lsb for code, level in zip(TRANSITIONS, value)])
    edges = np.array([converter.sample_edge(sample) for sample in range(3)])
    return {"codes": np.array([codes[sample] for sample in range(3)]), "ideal": sine.ideal_code(value, vref1),
            "below": below, "aim": float(np.mean(release - delay - edges))}


def run(folder, case, points, vdd, stop=STOP):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    title = f"first_{case}"
    (folder / f"{title}.sp").write_text(converter.deck(source_line(points), header, netlist, title))
    with open(folder / f"{title}.log", "w") as log, session.Spice(folder, f"{title}.sp", log) as spice:
        spice.send(converter.XSPICE_TOLERANCE)
        spice.send("save " + " ".join(SAVED))
        spice.run_to(stop, f"tran {converter.TRAN_STEP} {stop + 1e-9:.6e} 0 {converter.TRAN_MAX}")
        return spice.table(SAVED, f"{title}.dat")


def top_codes(table, vdd):
    """Codes of samples 0 to 5 of the top run."""
    codes = converter.read_codes(table, vdd, table["time"][-1])
    if any(sample not in codes for sample in range(6)):
        raise ValueError(f"the top run's codes did not all come out: {codes}")
    return np.array([codes[sample] for sample in range(6)])


def placed(found):
    return bool(np.all((found["below"] >= 0.1) & (found["below"] <= 0.3)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref1 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF1"])
    targets = levels(vref1)
    points = lambda case, aim: (ramp_points(targets, SLOPES[case] * SLOPE, aim) if SLOPES[case]
                                else dc_points(targets))
    tables = {case: run(folder, case, points(case, AIM), vdd) for case in SLOPES}
    top_level = vref1 / 4 + TOP_LSB * vref1 / 128
    top = top_codes(run(folder, "top", [(0.0, top_level), (TOP_STOP, top_level)], vdd, TOP_STOP), vdd)

    # A slope case whose first samples miss their placement runs once more, aimed where its release less delay fell.
    ramps = [case for case in SLOPES if SLOPES[case]]
    for attempt in range(2):
        delay = aperture_delay(*zip(*(lags(tables[case], vdd) for case in ramps)))
        found = {case: judge(tables[case], vdd, vref1, delay if SLOPES[case] else 0.0) for case in SLOPES}
        missed = [case for case in SLOPES if not placed(found[case])]
        if not missed:
            break
        if attempt or "dc" in missed:
            raise RuntimeError("first samples placed " + ", ".join(f"{case} {found[case]['below']}" for case in missed)
                               + " LSB below their transitions")
        for case in missed:
            tables[case] = run(folder, case, points(case, found[case]["aim"]), vdd)

    worst = 0
    for case in SLOPES:
        for channel in range(3):
            error = int(found[case]["codes"][channel] - found[case]["ideal"][channel])
            worst = max(worst, abs(error))
            print(f"{case} channel {channel}: code {found[case]['codes'][channel]}, ideal {found[case]['ideal'][channel]}, "
                  f"input {found[case]['below'][channel]:.3f} LSB below {TRANSITIONS[channel]}, error {error:+d}")
    print(f"aperture delay {delay * 1e9:.4f} ns")
    print(f"max_code_error = {worst}")

    ideal = int(sine.ideal_code(np.array([top_level]), vref1)[0])
    for sample, code in enumerate(top):
        kind = "first" if sample < 3 else "second"
        print(f"top sample {sample} ({kind} conversion of channel {sample % 3}): code {code}, ideal {ideal}, "
              f"input {TOP_LSB} LSB, error {int(code) - ideal:+d}")
    print(f"max_top_error = {int(np.max(np.abs(top - ideal)))}")


if __name__ == "__main__":
    sys.exit(main())
