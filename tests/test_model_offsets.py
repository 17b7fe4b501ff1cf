from pathlib import Path

import numpy as np
import pytest

from model import offsets, parameters
from model.converter import Converter

IDEAL = Path(__file__).parent / "cases" / "model_ideal.toml"


def planted(params, offsets_lsb, seed=5):
    """A converter whose channels carry the given offsets at VIN, on top of their nominal thresholds, with noise."""
    for channel, offset in enumerate(offsets_lsb):
        at_input = offset * params.lsb_v * params.port_gain * 1e3
        thresholds = {phase: value + at_input for phase, value in params.nominal_thresholds_mv.items()}
        params = params.with_measured(channel=channel, thresholds_mv=thresholds)
    return Converter(params, seed, mismatch=False, noise=True)


def relative(values):
    values = np.asarray(values, dtype=float)
    return values - values.mean()


@pytest.mark.parametrize("offsets_lsb", [(0.3, 0.0, -0.3), (-0.3, 0.3, 0.0), (0.0, 0.0, 0.3)])
def test_planted_offsets_of_three_tenths_lsb(offsets_lsb):
    converter = planted(parameters.load(IDEAL), offsets_lsb)
    assert offsets.measure(converter) == pytest.approx(relative(offsets_lsb), abs=0.05)


def test_one_level_alone_saturates():
    """The R4 case: one level at mid-scale reads every channel over half an LSB as exactly half an LSB."""
    params = parameters.load(IDEAL)
    converter = planted(params, (0.8, -0.8, 0.0))
    codes, channels = offsets.shorted_record(converter, levels=1)
    assert offsets.channel_offsets(codes, channels) == pytest.approx([0.5, -0.5, 0.0], abs=0.01)


@pytest.mark.parametrize("at_input_mv", [(0.8, -0.6, 0.0), (0.0, 0.9, 0.5)])
def test_offsets_under_one_millivolt(at_input_mv):
    params = parameters.load(IDEAL)
    expected = np.array(at_input_mv) * 1e-3 / params.port_gain / params.lsb_v
    converter = planted(params, expected)
    assert offsets.measure(converter) == pytest.approx(relative(expected), abs=0.02)


@pytest.mark.parametrize("at_input_mv", [(5.5, -6.0, 0.0), (-4.0, 2.0, 7.5)])
def test_offsets_over_five_millivolts(at_input_mv):
    """These reach 1.5 LSB at VIN, where a record at one mid-scale level saturates."""
    params = parameters.load(IDEAL)
    expected = np.array(at_input_mv) * 1e-3 / params.port_gain / params.lsb_v
    converter = planted(params, expected)
    assert offsets.measure(converter) == pytest.approx(relative(expected), abs=0.03)


def test_levels_span_one_lsb_about_mid_scale():
    params = parameters.load()
    levels = offsets.shorted_levels(params)
    assert levels.size == 32
    assert levels.mean() == pytest.approx(0.9)
    assert levels.max() - levels.min() == pytest.approx(params.lsb_v * 31 / 32)


def test_channel_offsets_from_known_codes():
    codes = [63, 64, 63, 64, 64, 63, 63, 65, 63]
    channels = [0, 1, 2, 0, 1, 2, 0, 1, 2]
    # means 63.333, 64.333 and 63.0 about 63.556
    assert offsets.channel_offsets(codes, channels) == pytest.approx([-2 / 9, 7 / 9, -5 / 9])


def test_subtraction_takes_each_channel_its_own_offset():
    corrected = offsets.subtract([64, 64, 64, 70], [0, 1, 2, 0], [0.25, -0.5, 0.0])
    assert corrected == pytest.approx([63.75, 64.5, 64.0, 69.75])


def test_a_channel_missing_from_the_record_fails():
    with pytest.raises(ValueError, match="channel 2"):
        offsets.channel_offsets([63, 64, 63, 64], [0, 1, 0, 1])
