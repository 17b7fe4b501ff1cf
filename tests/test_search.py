import pytest

from measure import search


def decide_above(threshold):
    return lambda inputs: [value > threshold for value in inputs]


def test_searches_advance_together_to_their_thresholds():
    calls = []

    def simulate(inputs):
        calls.append(len(inputs))
        return [value > (0.123 if index % 2 == 0 else -0.4) for index, value in enumerate(inputs)]

    # Both searches probe in step, so their inputs alternate within every run.
    found = search.run_all([search.Search("a", 0, 1, 1e-3), search.Search("b", -1, 0, 1e-3)], simulate)
    assert found["a"] == pytest.approx(0.123, abs=1e-3)
    assert found["b"] == pytest.approx(-0.4, abs=1e-3)
    assert calls[0] == 4 and len(calls) == 11


def test_bracket_that_misses_fails():
    with pytest.raises(search.BracketError):
        search.run_all([search.Search("low", 0.2, 0.5, 1e-3)], decide_above(0.6))
    with pytest.raises(search.BracketError):
        search.run_all([search.Search("high", 0.2, 0.5, 1e-3)], decide_above(0.1))


def test_inverted_decisions_fail():
    with pytest.raises(search.BracketError):
        search.run_all([search.Search("inverted", 0, 1, 1e-3)], lambda inputs: [value < 0.5 for value in inputs])


def test_resolution_is_met():
    found = search.run_all([search.Search("fine", 0, 1, 0.05 * 9.375e-3)], decide_above(0.3719))
    assert abs(found["fine"] - 0.3719) <= 0.05 * 9.375e-3


def test_wrong_count_of_decisions_fails():
    with pytest.raises(ValueError):
        search.run_all([search.Search("short", 0, 1, 1e-3)], lambda inputs: [True])


def test_bad_bracket_is_refused():
    with pytest.raises(ValueError):
        search.Search("reversed", 1, 0, 1e-3)
