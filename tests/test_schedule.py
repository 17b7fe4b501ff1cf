import random

import pytest

from model import schedule

RELEASE = 4


def random_decisions(count, seed=7):
    generator = random.Random(seed)
    return [generator.randrange(8) for _ in range(count)]


def bit(word, index):
    return word >> index & 1


def falls(rows, name, index):
    return [edge for edge in range(1, len(rows))
            if bit(rows[edge - 1][name], index) and not bit(rows[edge][name], index)]


def samples(rows, channel):
    """Edges at which a channel leaves VIN for its first trial and converts, not to track again a cycle later."""
    return [edge for edge in falls(rows, "trk", channel) if bit(rows[edge]["msb"], channel)
            and (edge + 1 == len(rows) or not bit(rows[edge + 1]["trk"], channel))]


def decisions_for(codes, release, count):
    """cmp at each edge that makes sample k convert to codes[k]: b6 at n + 1, b5 at n + 2, the LSBs at n + 4
    to n + 8, each cmp the complement of its bit."""
    decisions = [0] * count
    for sample, code in enumerate(codes):
        n, channel = schedule.sampling_edge(release, sample), schedule.channel_of(sample)
        edges = [n + 1, n + 2] + [n + 4 + place for place in range(5)]
        for place, edge in enumerate(edges):
            if not bit(code, 6 - place):
                decisions[edge] |= 1 << channel
    return decisions


def test_reset_values_through_the_synchroniser():
    rows = schedule.expected(RELEASE, random_decisions(40))
    assert rows[:RELEASE + 2] == [schedule.RESET] * (RELEASE + 2)
    assert rows[RELEASE + 2] != schedule.RESET


def test_rate_and_latency():
    rows = schedule.expected(RELEASE, random_decisions(90))
    valid = [edge for edge, row in enumerate(rows) if row["dvalid"]]
    assert valid == list(range(RELEASE + 14, 90, 3))
    taken = sorted(samples(rows, 0) + samples(rows, 1) + samples(rows, 2))
    assert taken == list(range(RELEASE + 5, 90, 3))
    assert [edge + 9 for edge in taken if edge + 9 < 90] == valid


def test_sample_k_runs_on_channel_k_mod_3():
    rows = schedule.expected(0, random_decisions(80))
    for channel in range(3):
        assert samples(rows, channel) == list(range(5 + 3 * channel, 80, 9))
        assert falls(rows, "hpre", channel) == falls(rows, "trk", channel)
        rises = [edge for edge in range(5 + 3 * channel, 80)
                 if not bit(rows[edge - 1]["trk"], channel) and bit(rows[edge]["trk"], channel)]
        assert rises == list(range(5 + 3 * channel + 8, 80, 9))


def test_channels_pre_track_once_then_track_only_in_their_own_track_cycle():
    rows = schedule.expected(0, [0b111] * 20)
    assert [rows[edge]["trk"] for edge in range(14)] \
        == [0, 0, 0b001, 0, 0b001, 0b010, 0, 0b010, 0b100, 0, 0b100, 0, 0, 0b001]
    assert all(rows[edge]["hpre"] == rows[edge]["trk"] for edge in range(20))


def test_first_trial_loaded_in_the_pre_track_and_track_cycles():
    rows = schedule.expected(0, [0b111] * 20)
    assert [rows[edge]["msb"] for edge in range(14)] \
        == [0, 0, 0b101, 0b101, 0b101, 0b111] + [0b110] * 3 + [0b100] * 3 + [0b000, 0b001]
    assert [rows[edge]["lsb"] for edge in range(14)] \
        == [0] * 6 + [0b001, 0, 0, 0b010, 0, 0, 0b100, 0]


def test_known_codes_come_out_in_order_and_hold_three_clocks():
    codes = [5, 127, 64, 63, 1, 85, 42, 96, 31, 32]
    count = schedule.sampling_edge(RELEASE, len(codes)) + 9
    rows = schedule.expected(RELEASE, decisions_for(codes, RELEASE, count))
    for sample, code in enumerate(codes):
        shown = schedule.sampling_edge(RELEASE, sample) + 9
        assert [rows[shown + offset]["dout"] for offset in range(3)] == [code] * 3
        assert rows[shown]["dvalid"] == 1 and rows[shown + 1]["dvalid"] == 0
        assert rows[shown - 1]["dout"] == (codes[sample - 1] if sample else 0)


def test_up_and_down_alternate():
    rows = schedule.expected(0, random_decisions(100))
    for sample in range(8):
        n, i, j = schedule.sampling_edge(0, sample), schedule.channel_of(sample), sample % 2
        paths = [rows[n + step]["sel"] >> 3 * i & 0b111 for step in range(9)]
        array = 0b010 if j == 0 else 0b100
        assert paths == [0b001] * 2 + [array] * 6 + [0b001]
        assert [bit(rows[n + step]["pre"], j) for step in range(1, 8)] == [0, 1, 0, 0, 0, 0, 0]
    first, second = schedule.sampling_edge(0, 0), schedule.sampling_edge(0, 1)
    assert [bit(rows[first + 2]["pre"], 0), bit(rows[first + 2]["pre"], 1)] == [1, 0]
    assert [bit(rows[second + 2]["pre"], 0), bit(rows[second + 2]["pre"], 1)] == [0, 1]


def test_stage_2_units_kept_and_dropped():
    for cmp, moved in ((0, [0, 16, 24, 28, 30, 31]), (7, [0, 16, 8, 4, 2, 1])):
        rows = schedule.expected(0, [cmp] * 40)
        n = schedule.sampling_edge(0, 0)
        assert [rows[n + step]["d2u"] for step in range(2, 8)] == moved
        assert rows[n + 8]["d2u"] == 0 and rows[n + 8]["pre"] & 1
        assert rows[n + 9]["dout"] == (127 if cmp == 0 else 0)


def test_bottom_trials():
    n = schedule.sampling_edge(0, 0)
    decisions = [0] * 25
    decisions[n + 1] = 0b001
    rows = schedule.expected(0, decisions)
    assert [(bit(rows[n + step]["msb"], 0), bit(rows[n + step]["lsb"], 0)) for step in range(-1, 9)] \
        == [(1, 0), (1, 0), (0, 1)] + [(0, 1)] * 6 + [(1, 0)]
    decisions = [0] * 25
    decisions[n + 2] = 0b001
    rows = schedule.expected(0, decisions)
    assert [(bit(rows[n + step]["msb"], 0), bit(rows[n + step]["lsb"], 0)) for step in range(3)] \
        == [(1, 0), (1, 1), (1, 0)]


def test_comparators_rest_in_the_transfer_track_and_pre_track_cycles_from_the_first_edge():
    rows = schedule.expected(RELEASE, random_decisions(60))
    first, sample = RELEASE + 2, schedule.sampling_edge(RELEASE, 0)
    assert all(rows[edge]["cen"] == 0b111 for edge in range(first))
    for channel in range(3):
        resting = [edge for edge in range(first, 60) if not bit(rows[edge]["cen"], channel)]
        pre_track = sample + 3 * channel - 3
        expected = sorted([pre_track] + [edge for edge in range(first, 60)
                                         if (edge - sample - 3 * channel) % 9 in (2, 8)])
        assert resting == expected
    assert [bit(rows[first]["cen"], channel) for channel in range(3)] == [0, 1, 1]
    assert [bit(rows[sample + 2]["cen"], channel) for channel in range(3)] == [0, 0, 1]


@pytest.mark.parametrize("decisions", [[0, 8], [0, -1], [0, "3"], [0, None], [0, 1.5], [True]])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        schedule.expected(0, decisions)


@pytest.mark.parametrize("release", [-1, "2", 1.0, None])
def test_garbled_release_fails(release):
    with pytest.raises(ValueError):
        schedule.expected(release, [0] * 10)
