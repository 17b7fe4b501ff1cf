from pathlib import Path

import numpy as np
import pytest

from model import linearity, parameters
from model.converter import Converter, ideal_code
from model.spectrum import ideal_sndr_db, sndr_db

IDEAL = Path(__file__).parent / "cases" / "model_ideal.toml"
LSB = 1.2 / 128


def transition(converter, code, channel=0, array=0, low=0.3, high=1.5):
    """Input at which the code turns from code - 1 to code, by bisection of convert."""
    def reads(held):
        return converter.convert([held], [channel], [array])[0]
    assert reads(low) < code <= reads(high)
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if reads(middle) < code else (low, middle)
    return (low + high) / 2


def ideal_converter(**measured):
    return Converter(parameters.load(IDEAL).with_measured(**measured), seed=1, mismatch=False, noise=False)


def test_ideal_converter_is_an_ideal_quantizer():
    converter = ideal_converter()
    held = 0.25 + (np.arange(1400) + 0.37) * LSB / 10
    samples = np.arange(held.size)
    codes = converter.convert(held, samples % 3, samples % 2)
    assert np.array_equal(codes, ideal_code(held, 1.2))
    assert codes.min() == 0 and codes.max() == 127


def test_ideal_sine_record():
    record = ideal_converter().convert_sine(4096)
    expected = ideal_code(record.held, 1.2)
    assert record.signal_bin == 1361 and record.frequency_hz == pytest.approx(50e6 * 1361 / 4096)
    assert np.array_equal(record.codes, expected)
    assert sndr_db(record.codes, record.signal_bin) == pytest.approx(ideal_sndr_db(7, -0.1), abs=0.1)


def test_without_mismatch_and_noise_every_seed_converts_alike():
    params = parameters.load()
    first = Converter(params, seed=1, mismatch=False, noise=False).convert_sine(4096).codes
    second = Converter(params, seed=2, mismatch=False, noise=False).convert_sine(4096).codes
    assert np.array_equal(first, second)


def test_seed_fixes_every_draw():
    params = parameters.load()
    first = Converter(params, seed=7).convert_sine(4096).codes
    again = Converter(params, seed=7).convert_sine(4096).codes
    other = Converter(params, seed=8).convert_sine(4096).codes
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_a_fixed_channel_leaves_the_other_draws_alone():
    params = parameters.load()
    drawn = Converter(params, seed=4)
    fixed = Converter(params.with_measured(channel=1, thresholds_mv={"msb": 1.0, "lsb0": 2.0, "lsb31": 3.0}), seed=4)
    assert np.allclose(fixed.thresholds[1], [1e-3, 2e-3, 3e-3])
    assert np.array_equal(fixed.thresholds[[0, 2]], drawn.thresholds[[0, 2]])
    assert np.array_equal(fixed.stage2_units, drawn.stage2_units)


def test_drawn_offsets_and_units_have_their_sigmas():
    params = parameters.load()
    offsets, units = [], []
    for seed in range(300):
        converter = Converter(params, seed, noise=False)
        offsets.append(converter.thresholds[:, 0] * 1e3)
        units.append(converter.stage2_units.ravel() / 7.6e-15 - 1)
    assert np.std(offsets) == pytest.approx(4.2, rel=0.1)
    assert np.std(units) == pytest.approx(0.00241, rel=0.05)


def test_held_input_takes_aperture_and_skew():
    params = parameters.load().with_measured(aperture_ns=0.5, skew_ps=[10.0, 0.0, -20.0])
    converter = Converter(params, seed=1)
    held = converter.held(lambda time: time, [1e-6, 1e-6, 1e-6], [0, 1, 2])
    assert held == pytest.approx(1e-6 + np.array([10e-12, 0.0, -20e-12]) - 0.5e-9, abs=1e-16)


def test_positive_offset_raises_codes():
    """A positive threshold keeps bits down to a port difference above zero, so every transition moves down by
    the threshold over the port gain (0.5 here)."""
    plain = ideal_converter()
    offset = ideal_converter(channel=0, thresholds_mv={"msb": 2.0, "lsb0": 2.0, "lsb31": 2.0})
    assert transition(plain, 64) == pytest.approx(0.9, abs=1e-9)
    assert transition(offset, 64) == pytest.approx(0.9 - 4e-3, abs=1e-9)
    assert transition(offset, 40) == pytest.approx(0.3 + 40 * LSB - 4e-3, abs=1e-9)
    assert transition(offset, 64, channel=1) == pytest.approx(0.9, abs=1e-9)
    assert offset.convert([0.898], [0], [0])[0] == 64 and plain.convert([0.898], [0], [0])[0] == 63


@pytest.mark.parametrize("gain_pct", [2.0, -2.0])
def test_long_stage2_step_narrows_code_63(gain_pct):
    """Code 63 ends at the MSB decision and starts 31 stage-2 steps above state 01, so each step 2 % long takes
    31 x 2 % = 0.62 LSB from it; code 64 is one step wide."""
    converter = ideal_converter(stage2_gain_pct={"up": gain_pct, "down": gain_pct})
    edges = [transition(converter, code) for code in (63, 64, 65)]
    assert (edges[1] - edges[0]) / LSB - 1 == pytest.approx(-31 * gain_pct / 100, abs=1e-6)
    assert (edges[2] - edges[1]) / LSB - 1 == pytest.approx(gain_pct / 100, abs=1e-6)


def test_stage_shift_moves_the_lsb_transitions_only():
    converter = ideal_converter(channel=0, thresholds_mv={"msb": 0.0, "lsb0": 1.0, "lsb31": 1.0})
    assert transition(converter, 64) == pytest.approx(0.9, abs=1e-9)
    assert transition(converter, 63) == pytest.approx(0.9 - LSB - 2e-3, abs=1e-9)


def test_lsb_threshold_follows_the_stage2_code():
    """Code 63 is entered by the trial at stage-2 code 31 and code 65 by the one at code 1, so a threshold that
    rises 0.1 mV a code moves the first 3.1 mV and the second 0.1 mV at the input (port gain 0.5)."""
    converter = ideal_converter(channel=0, thresholds_mv={"msb": 0.0, "lsb0": 0.0, "lsb31": 3.1})
    assert transition(converter, 63) == pytest.approx(0.9 - LSB - 6.2e-3, abs=1e-9)
    assert transition(converter, 65) == pytest.approx(0.9 + LSB - 0.2e-3, abs=1e-9)


@pytest.mark.parametrize("seed", [3, 11])
def test_solved_transitions_match_the_conversions(seed):
    converter = Converter(parameters.load(), seed, noise=False)
    for channel, array in ((0, 0), (2, 1)):
        solved = linearity.converter_transitions(converter, channel, array)
        found = [transition(converter, code, channel, array) for code in (63, 64, 65)]
        assert np.allclose(solved, found, atol=1e-9)


@pytest.mark.parametrize("held, channels, arrays", [
    ([0.9, 0.9], [0, 3], [0, 1]),
    ([0.9, 0.9], [0, 1], [0, 2]),
    ([0.9, 0.9], [0, 1], ["up", "side"]),
    ([0.9, 0.9], [0], [0, 1]),
    ([0.9, np.nan], [0, 1], [0, 1]),
])
def test_bad_conversion_inputs_fail(held, channels, arrays):
    with pytest.raises(ValueError):
        ideal_converter().convert(held, channels, arrays)


def test_array_names_convert_as_indices():
    converter = Converter(parameters.load(), 2, noise=False)
    held = [0.61, 0.87]
    assert np.array_equal(converter.convert(held, [0, 1], ["up", "down"]), converter.convert(held, [0, 1], [0, 1]))
