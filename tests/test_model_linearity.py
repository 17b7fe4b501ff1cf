import dataclasses

import numpy as np
import pytest

from model import linearity, parameters

SIGMA = 0.00241


def test_closed_form_by_hand_for_unit_port_gains():
    """With no capacitance beside the arrays, code 63 is 128 (C_msb - C_lsb)/C1 - 32 C_31/C2 in LSB. Over the 32
    stage-1 units this is 3 S_msb - 5 S_lsb - S_offset, so (16 x 9 + 8 x 25 + 8) sigma^2 = 352 sigma^2; the 31
    moved stage-2 units weigh -1/32 each and the termination 31/32, adding 992/1024 sigma^2. Code 64 is
    32 C_1/C2: (31/32)^2 + 31/32^2 = 0.96875 sigma^2."""
    variance = linearity.dnl_variance(SIGMA)
    assert variance["63"] == pytest.approx((352 + 992 / 1024) * SIGMA**2, rel=1e-12)
    assert variance["64"] == pytest.approx(0.96875 * SIGMA**2, rel=1e-12)


def test_port_capacitance_enters_the_closed_form():
    plain = linearity.dnl_variance(SIGMA)["63"]
    loaded = linearity.dnl_variance(SIGMA, port_gain=0.661, stage2_gain=0.666)["63"]
    assert 1.005 < loaded / plain < 1.05


@pytest.mark.parametrize("loaded", [False, True])
def test_monte_carlo_within_ten_percent_of_the_closed_form(loaded):
    params = parameters.load()
    if not loaded:
        params = dataclasses.replace(params, port_gain=1.0, port_capacitance_ff=0.0)
    closed = linearity.params_dnl_variance(params)[0]
    drawn = linearity.monte_carlo_dnl(params, draws=20000, seed=1)
    for code in ("63", "64"):
        assert np.var(drawn[code], ddof=1) == pytest.approx(closed[code], rel=0.1)


def test_monte_carlo_mean_carries_the_stage2_gain():
    params = parameters.load().with_measured(stage2_gain_pct={"up": 1.0, "down": 1.0})
    drawn = linearity.monte_carlo_dnl(params, draws=2000, seed=2)
    assert np.mean(drawn["63"]) == pytest.approx(-0.31, abs=0.01)
    assert np.mean(drawn["64"]) == pytest.approx(0.01, abs=0.001)


def test_nominal_sigma_of_code_63():
    closed = linearity.params_dnl_variance(parameters.load())[0]
    assert np.sqrt(closed["63"]) == pytest.approx(0.0457, abs=0.0005)
