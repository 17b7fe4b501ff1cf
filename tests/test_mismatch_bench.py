import shutil

import numpy as np
import pytest

from measure import mismatch_bench as bench
from measure import waves

TCLK = bench.TCLK
VDD, VREF1, VREF2, TCQ = 1.8, 1.2, 0.3, 0.45e-9


def edge(cycle):
    return TCLK / 2 + (cycle + bench.SETTLE_CYCLES) * TCLK


def corners(text):
    values = [float(word) for word in text.split()]
    return list(zip(values[0::2], values[1::2]))


def assert_corners(actual, expected):
    assert len(actual) == len(expected)
    assert [time for time, _ in actual] == pytest.approx([time for time, _ in expected], abs=1e-15)
    assert [value for _, value in actual] == pytest.approx([value for _, value in expected])


# SOURCES
def test_wave_sorts_changes_and_gives_each_a_real_edge():
    wave = bench.Wave(0.0)
    wave.set(5e-9, 1.8)
    wave.set(2e-9, 0.9)
    assert_corners(corners(wave.pwl("a", {})), [(0, 0), (2e-9, 0), (2.1e-9, 0.9), (5e-9, 0.9), (5.1e-9, 1.8)])


def test_probe_levels_fill_in_without_moving_corners():
    wave = bench.Wave(0.9)
    wave.set(2e-9, (0, 0, "msb"))
    wave.set(4e-9, 1.2)
    low = corners(wave.pwl("a", {(0, 0, "msb"): 0.888}))
    equal = corners(wave.pwl("a", {(0, 0, "msb"): 1.2}))
    assert_corners(low, [(0, 0.9), (2e-9, 0.9), (2.1e-9, 0.888), (4e-9, 0.888), (4.1e-9, 1.2)])
    assert [time for time, _ in equal] == pytest.approx([time for time, _ in low], abs=1e-15)
    assert equal[2][1] == pytest.approx(1.2)


def test_missing_level_and_overlapping_changes_fail():
    wave = bench.Wave(0.0)
    wave.set(2e-9, (1, 0, "lsb0"))
    with pytest.raises(KeyError):
        wave.pwl("a", {(0, 0, "lsb0"): 0.9})
    wave = bench.Wave(0.0)
    wave.set(2e-9, 1.8)
    wave.set(2e-9, 0.0)
    with pytest.raises(ValueError):
        wave.pwl("a", {})


def test_one_round_decides_where_the_plan_says():
    _, decisions = bench.schedule(1, VDD, VREF1, VREF2, TCQ)
    assert len(decisions) == 9
    assert decisions[(0, 0, "msb")] == pytest.approx(edge(2))
    assert decisions[(0, 0, "lsb0")] == pytest.approx(edge(6))
    assert decisions[(2, 0, "lsb0")] == pytest.approx(edge(4))
    assert decisions[(2, 0, "lsb31")] == pytest.approx(edge(12))
    assert max(decisions.values()) == pytest.approx(edge(12))


def test_bottom_plates_take_the_level_for_the_track_cycle_only():
    sources, decisions = bench.schedule(1, VDD, VREF1, VREF2, TCQ)
    levels = {probe: 0.95 if probe == (1, 0, "msb") else 0.9 for probe in decisions}
    points = np.array(corners(sources["bottom_msb1"].pwl("bottom_msb1", levels)))
    level = lambda time: np.interp(time, points[:, 0], points[:, 1])
    assert level(edge(0) + TCQ / 2) == pytest.approx(bench.nominal("msb", VREF1, VREF2))
    assert level(edge(0) + TCQ + 0.2e-9) == pytest.approx(0.95)
    assert level(edge(1) + TCQ + 0.5e-9) == pytest.approx(VREF1)
    lsb = np.array(corners(sources["bottom_lsb1"].pwl("bottom_lsb1", levels)))
    assert np.interp(edge(1) + TCQ + 0.5e-9, lsb[:, 0], lsb[:, 1]) == pytest.approx(0.0)


def test_second_round_follows_twelve_cycles_later():
    _, one = bench.schedule(1, VDD, VREF1, VREF2, TCQ)
    _, two = bench.schedule(2, VDD, VREF1, VREF2, TCQ)
    for (channel, _, kind), instant in one.items():
        assert two[(channel, 0, kind)] == pytest.approx(instant)
        assert two[(channel, 1, kind)] == pytest.approx(instant + bench.ROUND_CYCLES * TCLK)


def test_shared_array_is_precharged_for_one_probe_at_a_time():
    sources, decisions = bench.schedule(1, VDD, VREF1, VREF2, TCQ)
    points = corners(sources["pre_up"].pwl("pre_up", {probe: 0.9 for probe in decisions}))
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value > VDD / 2 >= before]
    # channel 2 at code 0, channel 0 at codes 0 and 31, channel 2 at code 31
    assert rises == pytest.approx([edge(cycle) + TCQ + bench.EDGE for cycle in (2, 4, 8, 10)])


# INPUTS AND GAINS
def test_inputs_map_to_probes_in_search_order():
    names = bench.probe_names(18)
    assert names[0] == (0, 0, "msb") and names[1] == (1, 0, "msb") and names[3] == (0, 0, "lsb0")
    assert names[8] == (2, 0, "lsb31") and names[9] == (0, 1, "msb") and names[17] == (2, 1, "lsb31")
    assert len(set(names)) == 18


def test_gains_from_known_plates():
    levels, found = {}, {}
    for channel, alpha1 in enumerate((0.335, 0.33, 0.34)):
        for round_, level in enumerate((0.888, 0.912)):
            levels[(channel, round_, "msb")] = level
            found[(channel, round_, "msb")] = {"top": 1.5 - alpha1 * level}
        found[(channel, 0, "lsb0")] = {"port2": 1.19}
        found[(channel, 0, "lsb31")] = {"port2": 1.19 - 31 * 0.003}
    alpha1, step = bench.gains(levels, found)
    assert alpha1 == pytest.approx([0.335, 0.33, 0.34])
    assert step == pytest.approx([0.003 / 0.335, 0.003 / 0.33, 0.003 / 0.34])


# TABLES
def test_probes_read_at_latch_and_hold_instants():
    decisions = {(0, 0, "msb"): 30e-9, (2, 0, "lsb31"): 40e-9}
    time = np.linspace(0, 50e-9, 5001)
    table = {"time": time,
             "v(cmp0)": np.where(time < 29.7e-9, 0.0, VDD),   # latched 0.3 ns before the edge
             "v(cmp2)": np.where(time < 39.9e-9, VDD, 0.0),   # falls after the read
             "v(top0)": 1.0 + 1e6 * time, "v(top2)": 2.0 - 1e6 * time,
             "v(up)": 0.5 + 1e6 * time, "v(down)": np.zeros_like(time)}
    found = bench.read_probes(table, decisions, VDD)
    held = lambda instant: instant - TCLK / 2 - 0.1e-9
    assert found[(0, 0, "msb")]["cmp"] and found[(2, 0, "lsb31")]["cmp"]
    assert found[(0, 0, "msb")]["top"] == pytest.approx(1.0 + 1e6 * held(30e-9))
    assert found[(2, 0, "lsb31")]["top"] == pytest.approx(2.0 - 1e6 * held(40e-9))
    assert found[(2, 0, "lsb31")]["port2"] == pytest.approx(0.5 + 1e6 * held(40e-9))


def test_short_table_fails():
    time = np.linspace(0, 29.7e-9, 100)
    table = {"time": time, "v(cmp0)": time * 0, "v(top0)": time * 0, "v(up)": time * 0}
    with pytest.raises(ValueError):
        bench.read_probes(table, {(0, 0, "msb"): 30e-9}, VDD)


# NGSPICE
def test_errors_in_output_fail():
    bench.check("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_2, ignored\nNo. of Data Rows : 12\n", "tran")
    for output in ("Error: no such vector nonode\n", "bogus: no such command available in ngspice\n",
                   "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n", "tran simulation(s) aborted\n",
                   "Warning : voltage source vw has non-increasing PWL time points.\n"):
        with pytest.raises(RuntimeError):
            bench.check(output, "tran")


RC_DECK = """* rc step
V1 in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_runs_alters_and_reads_an_rc_step(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with open(tmp_path / "rc.log", "w") as log, bench.Spice(tmp_path, "rc.sp", log) as spice:
        for command in ("set wr_singlescale", "set wr_vecnames", "option numdgt=9", "tran 5p 6n 0 5p",
                        "wrdata first.dat v(out)", "alter @v1[pwl] = [ 0 0 1n 0 1.001n 2 ]", "tran 5p 6n 0 5p",
                        "wrdata second.dat v(out)"):
            spice.send(command)
    first, second = waves.read_table(tmp_path / "first.dat"), waves.read_table(tmp_path / "second.dat")
    # one time constant after the step
    assert waves.sample(first["time"], first["v(out)"], 2.001e-9) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert waves.sample(second["time"], second["v(out)"], 2.001e-9) == pytest.approx(2 * (1 - np.exp(-1)), abs=4e-3)
    assert waves.sample(first["time"], first["v(out)"], 0.9e-9) == pytest.approx(0, abs=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_fails_on_a_bad_command(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with open(tmp_path / "rc.log", "w") as log, bench.Spice(tmp_path, "rc.sp", log) as spice:
        with pytest.raises(RuntimeError):
            spice.send("alter @vmissing[pwl] = [ 0 0 1n 1 ]")
        with pytest.raises(RuntimeError):
            spice.send("wrdata out.dat v(nothere)")
        process = spice.process
    assert process.poll() is not None


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_fails_when_ngspice_ends(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with open(tmp_path / "rc.log", "w") as log:
        with pytest.raises(RuntimeError):
            with bench.Spice(tmp_path, "rc.sp", log) as spice:
                spice.send("quit")
