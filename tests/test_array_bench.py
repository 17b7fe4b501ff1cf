import numpy as np
import pytest

from measure import array_bench as bench
from model import parameters
from model.converter import Converter
from model.spectrum import sndr_db


def levels_for(groups, unit_step=1e-3):
    steps = np.array(groups) * unit_step
    return 1.2 - np.concatenate([[0], np.cumsum(steps)])


def test_shares_of_an_ideal_array():
    shares = bench.group_shares(levels_for([16, 8, 4, 2, 1]))
    assert shares * 31 == pytest.approx([16, 8, 4, 2, 1])


def test_a_missing_unit_shows_in_the_shares():
    shares = bench.group_shares(levels_for([15, 8, 4, 2, 1]))
    assert shares[0] * 30 == pytest.approx(15)
    assert shares[0] < 16 / 31


def test_a_step_the_wrong_way_fails():
    levels = levels_for([16, 8, 4, 2, 1])
    levels[3] += 0.01
    with pytest.raises(ValueError):
        bench.group_shares(levels)


def test_too_few_levels_fail():
    with pytest.raises(ValueError):
        bench.group_shares(levels_for([16, 8, 4, 2]))


def test_ideal_weights_keep_the_model_and_a_missing_unit_costs_sndr():
    params = parameters.load()
    ideal = {array: np.array([16, 8, 4, 2, 1]) / 31 for array in bench.ARRAYS}
    short = {"up": np.array([15, 8, 4, 2, 1]) / 30, "down": ideal["down"]}
    reference = Converter(params, 0, mismatch=False, noise=False).convert_sine(4096)
    assert bench.model_sndr(params, ideal) == pytest.approx(sndr_db(reference.codes, reference.signal_bin), abs=1e-9)
    assert bench.model_sndr(params, short) < bench.model_sndr(params, ideal) - 1


def test_wrong_group_count_fails():
    model = Converter(parameters.load(), 0, mismatch=False, noise=False)
    with pytest.raises(ValueError):
        model.use_stage2_groups(0, [1e-15] * 5)
