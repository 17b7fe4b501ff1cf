from pathlib import Path

import pytest

from model import parameters
from model.parameters import ParameterError

CASES = Path(__file__).parent / "cases"


def test_nominal_file_loads():
    params = parameters.load()
    assert params.vref1_v == 1.2 and params.port_gain == 0.661
    assert params.skew_ps == (5.7, 0.0, -5.7)
    assert params.lsb_v == pytest.approx(9.375e-3)
    assert params.stage2_gain_pct is None and params.channel_thresholds_mv == (None, None, None)


@pytest.mark.parametrize("case, key", [
    ("model_garbled.toml", "comparator.noise_mv: cannot be read"),
    ("model_incomplete.toml", "sampling.aperture_ns: missing"),
    ("model_wrong_type.toml", "stage1.port_gain: expected a number"),
    ("model_out_of_range.toml", "stage1.port_gain: 1.3 is outside"),
    ("model_short_list.toml", "sampling.skew_ps: expected a list of 3"),
    ("model_unknown_key.toml", "comparator.shift_sigma: unknown key"),
])
def test_bad_file_fails_naming_its_key(case, key):
    with pytest.raises(ParameterError, match=key):
        parameters.load(CASES / case)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        parameters.load(CASES / "model_absent.toml")


def test_measured_figures_replace_the_nominal_ones():
    params = parameters.load()
    measured = params.with_measured(channel=1, thresholds_mv={"msb": -2.97, "lsb0": -2.01, "lsb31": -2.86},
                                    port_gain=0.6591, stage2_gain_pct={"up": 0.81, "down": 0.71})
    assert measured.channel_thresholds_mv[1] == {"msb": -2.97, "lsb0": -2.01, "lsb31": -2.86}
    assert measured.channel_thresholds_mv[0] is None and measured.channel_thresholds_mv[2] is None
    assert measured.port_gain == 0.6591 and measured.stage2_gain_pct == {"up": 0.81, "down": 0.71}
    assert params.port_gain == 0.661 and params.channel_thresholds_mv[1] is None


@pytest.mark.parametrize("changes, key", [
    ({"channel": 1, "thresholds_mv": {"msb": 0.0, "lsb0": 0.0}}, "thresholds_mv.lsb31: missing"),
    ({"channel": 1, "thresholds_mv": {"msb": 0.0, "lsb0": 0.0, "lsb31": 0.0, "lsb15": 0.0}}, "thresholds_mv.lsb15"),
    ({"channel": 1, "thresholds_mv": {"msb": "1", "lsb0": 0.0, "lsb31": 0.0}}, "thresholds_mv.msb: expected"),
    ({"channel": 1, "thresholds_mv": {"msb": 80.0, "lsb0": 0.0, "lsb31": 0.0}}, "thresholds_mv.msb: 80 is outside"),
    ({"channel": 3, "thresholds_mv": {"msb": 0.0, "lsb0": 0.0, "lsb31": 0.0}}, "channel"),
    ({"thresholds_mv": {"msb": 0.0, "lsb0": 0.0, "lsb31": 0.0}}, "channel"),
    ({"channel": 1.0, "thresholds_mv": {"msb": 0.0, "lsb0": 0.0, "lsb31": 0.0}}, "channel"),
    ({"port_gain": 0.0}, "port_gain: 0 is outside"),
    ({"port_gain": float("nan")}, "port_gain"),
    ({"stage2_gain_pct": {"up": 0.7}}, "stage2_gain_pct.down: missing"),
    ({"stage2_gain_pct": {"up": 0.7, "down": 45.0}}, "stage2_gain_pct.down: 45 is outside"),
    ({"port_gain": 0.99, "stage2_gain_pct": {"up": 2.0, "down": 0.0}}, "stage2_gain_pct.up"),
    ({"skew_ps": [1.0, 2.0]}, "skew_ps"),
])
def test_bad_measured_figure_fails_naming_its_key(changes, key):
    with pytest.raises(ParameterError, match=key):
        parameters.load().with_measured(**changes)
