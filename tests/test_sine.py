import numpy as np
import pytest

from measure import sine, waves

VREF1 = 1.2
LSB = VREF1 / 128


def test_ideal_code_places_transitions_at_whole_lsbs():
    levels = np.array([0.0, 0.3, 0.3 + LSB - 1e-9, 0.3 + LSB, 0.9 - 1e-9, 0.9, 1.5 - 1e-9, 1.5, 2.0])
    assert sine.ideal_code(levels, VREF1).tolist() == [0, 0, 0, 1, 63, 64, 127, 127, 127]


def test_ideal_code_follows_the_reference():
    assert sine.ideal_code(0.45 + 1e-9, 0.6).tolist() == 64
    assert sine.ideal_code(0.45 + 1e-9, 1.2).tolist() == 16


def test_aperture_delay_recovers_a_known_lag():
    omega = 2 * np.pi * 17.7e6
    instants = np.linspace(0, 1e-6, 48)
    for lag in (0.2e-9, -0.1e-9):
        tracked = 0.9 + 0.59 * np.sin(omega * (instants - lag))
        found = sine.aperture_delay(0.59 * omega * np.cos(omega * instants), 0.9 + 0.59 * np.sin(omega * instants), tracked)
        assert found == pytest.approx(lag, rel=0.02)


def test_aperture_delay_needs_a_slope():
    with pytest.raises(ValueError):
        sine.aperture_delay([0.0, 0.0], [1.0, 1.0], [1.0, 1.0])


def test_uniform_instants_keep_a_late_channel_late():
    edges = np.arange(6) * 20e-9
    releases = edges + 0.1e-9
    releases[2::3] += 0.3e-9
    instants = sine.uniform_instants(edges, releases)
    assert np.allclose(np.diff(instants), 20e-9)
    assert np.allclose(instants - edges, 0.2e-9)
    assert np.max(np.abs(releases - instants)) == pytest.approx(0.2e-9)


def test_worst_error_in_both_orders():
    assert sine.worst_error([5, 9], [6, 6]) == 3
    assert sine.worst_error([9, 5], [6, 6]) == 3
    assert sine.worst_error([6, 6], [6, 6]) == 0


def test_worst_error_rejects_unpaired_codes():
    with pytest.raises(ValueError):
        sine.worst_error([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        sine.worst_error([], [])


def test_crossings_of_a_known_ramp():
    time = np.linspace(0, 4, 401)
    value = np.abs((time % 2) - 1)
    assert waves.crossings(time, value, 0.5, rising=True) == pytest.approx([1.5, 3.5])
    assert waves.crossings(time, value, 0.5, rising=False) == pytest.approx([0.5, 2.5])


def test_read_table_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        waves.read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        waves.read_table(garbled)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(ValueError):
        waves.read_table(empty)


def test_read_table_by_name(tmp_path):
    table = tmp_path / "table.dat"
    table.write_text(" time v(a)\n 0 1.5\n 1e-9 2.5\n")
    columns = waves.read_table(table)
    assert columns["v(a)"].tolist() == [1.5, 2.5]
    assert columns["time"].tolist() == [0, 1e-9]


def test_top_plate_gain_recovers_a_known_divider():
    rng = np.random.default_rng(7)
    steps = rng.uniform(-0.9, 0.9, size=(48, 3))
    for gain, pedestal in ((0.335, 2e-3), (0.9, -1e-3)):
        top = gain * (steps @ np.array(sine.GROUP_WEIGHTS)) + pedestal
        assert sine.top_plate_gain(steps, top) == pytest.approx(gain, rel=1e-6)


def test_top_plate_gain_weighs_the_msb_group_double():
    steps = np.array([[0.2, 0.0, 0.0], [0.0, 0.4, 0.0], [0.0, 0.0, -0.4], [0.1, 0.1, 0.1]])
    top = 0.5 * np.array([0.1, 0.1, -0.1, 0.1])
    assert sine.top_plate_gain(steps, top) == pytest.approx(0.5)


def test_top_plate_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        sine.top_plate_gain(np.ones((5, 2)), np.ones(5))
    with pytest.raises(ValueError):
        sine.top_plate_gain(np.ones((5, 3)), np.ones(5))
    with pytest.raises(ValueError):
        sine.top_plate_gain([[0.1, 0, 0], [0.2, 0, 0], [0.3, 0, 0]], [-0.01, -0.02, -0.03])


def test_held_voltage_counts_the_whole_top_node():
    # A top plate 10 mV above VCM on a node three times the array holds 30 mV less than its bottom plate.
    assert sine.held_voltage(0.9, 1.21, 1.2, 1 / 3) == pytest.approx(0.87)
    assert sine.held_voltage([0.9, 0.5], [1.19, 1.2], [1.2, 1.2], 0.5).tolist() == pytest.approx([0.92, 0.5])
