import numpy as np
import pytest

from measure import converter, first_code_bench as bench

VDD, VREF1 = 1.8, 1.2
LSB = VREF1 / 128
TCLK = converter.TCLK


def pwl_value(points, instant):
    times, values = zip(*points)
    return np.interp(instant, times, values)


def test_first_samples_sit_below_their_transitions():
    levels = bench.levels(VREF1)
    for level, code in zip(levels[:3], bench.TRANSITIONS):
        assert (VREF1 / 4 + code * LSB - level) / LSB == pytest.approx(bench.BELOW_LSB)
    assert len(levels) == 6


@pytest.mark.parametrize("sign", [1, -1])
def test_ramps_pass_each_level_at_the_edge_plus_aim(sign):
    targets, aim = bench.levels(VREF1), -0.08e-9
    points = bench.ramp_points(targets, sign * bench.SLOPE, aim)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    for sample, level in enumerate(targets):
        instant = converter.sample_edge(sample) + aim
        assert pwl_value(points, instant) == pytest.approx(level, abs=1e-9)
        slope = (pwl_value(points, instant + 0.1e-9) - pwl_value(points, instant - 0.1e-9)) / 0.2e-9
        assert slope == pytest.approx(sign * bench.SLOPE, rel=1e-6)


def test_the_ramp_slope_is_the_sine_benchs_steepest():
    assert bench.SLOPE == pytest.approx(66.0e6, rel=0.01)


def test_dc_levels_hold_through_their_sampling_edges():
    targets = bench.levels(VREF1)
    points = bench.dc_points(targets)
    for sample, level in enumerate(targets):
        edge = converter.sample_edge(sample)
        assert pwl_value(points, edge - TCLK) == pytest.approx(level)
        assert pwl_value(points, edge + 0.4e-9) == pytest.approx(level)


@pytest.mark.parametrize("order", [1, -1])
def test_aperture_delay_parts_delay_from_pedestal(order):
    slopes = np.array([66e6, -66e6, 66e6, -66e6, 30e6, -20e6])[::order]
    lags = slopes * 0.45e-9 + 0.031
    delay = bench.aperture_delay([slopes[:3], slopes[3:]], [lags[:3], lags[3:]])
    assert delay == pytest.approx(0.45e-9)


def test_aperture_delay_needs_both_slope_signs():
    slopes = np.array([66e6, 66e6, 30e6])
    with pytest.raises(ValueError):
        bench.aperture_delay([slopes], [slopes * 0.45e-9])
    with pytest.raises(ValueError):
        bench.aperture_delay([np.array([66e6, -66e6])], [np.array([0.01, 0.02, 0.03])])


def gate_table(open_late=None):
    """Release gates as the core drives them: a channel that has not sampled yet opens its plate at every rising
    edge and closes it again in the low phase, and a sampling channel keeps it open through the low phase."""
    time = np.arange(0, converter.sample_edge(6), 5e-12)
    table = {"time": time}
    for channel in range(3):
        gate = np.zeros_like(time)
        first = converter.sample_edge(channel)
        for index in range(int(first / TCLK) + 2):
            edge = converter.edge(index)
            if edge < first - TCLK / 4:
                gate[(time >= edge + 0.3e-9) & (time < edge + TCLK / 2)] = VDD
        for sample in (channel, channel + 3):
            start = converter.sample_edge(sample) + 0.3e-9 + (open_late if open_late and sample == 4 else 0)
            gate[(time >= start) & (time < start + 2 * TCLK)] = VDD
        table[f"v(xcore.xs1_{channel}.xrt.gate)"] = gate
    return table


def test_releases_take_the_plate_that_stays_open():
    found = bench.releases(gate_table(), VDD)
    edges = np.array([converter.sample_edge(sample) for sample in range(6)])
    assert np.allclose(found - edges, 0.3e-9, atol=6e-12)


def test_a_missing_release_fails():
    with pytest.raises(ValueError):
        bench.releases(gate_table(open_late=TCLK), VDD)


def test_placement_bounds():
    assert bench.placed({"below": np.array([0.1, 0.2, 0.3])})
    assert not bench.placed({"below": np.array([0.2, 0.31, 0.2])})
    assert not bench.placed({"below": np.array([0.09, 0.2, 0.2])})
