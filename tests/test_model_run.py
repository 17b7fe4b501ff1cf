import time
from pathlib import Path

import pytest

from model import parameters, run
from model.spectrum import ideal_sndr_db

IDEAL = Path(__file__).parent / "cases" / "model_ideal.toml"


def test_one_draw_costs_under_five_seconds():
    start = time.process_time()
    figures = run.sndr(parameters.load(), seed=1)
    assert time.process_time() - start < 5
    assert set(figures) == {"sndr_db", "sndr_raw_db"}
    assert 30 < figures["sndr_raw_db"] <= figures["sndr_db"] < 44


def test_ideal_converter_reaches_seven_bits():
    figures = run.sndr(parameters.load(IDEAL), seed=1, mismatch=False, noise=False)
    assert figures["sndr_db"] == pytest.approx(ideal_sndr_db(7, -0.1), abs=0.1)
    assert figures["sndr_raw_db"] == figures["sndr_db"]


def test_subtraction_recovers_planted_offsets():
    params = parameters.load(IDEAL)
    # At most 5 mV at VIN, so that no channel clips at the -0.1 dBFS peaks
    for channel, offset_mv in enumerate((2.5, -2.0, 1.0)):
        params = params.with_measured(channel=channel, thresholds_mv={"msb": offset_mv, "lsb0": offset_mv,
                                                                      "lsb31": offset_mv})
    figures = run.sndr(params, seed=1, mismatch=False, noise=False)
    assert figures["sndr_raw_db"] < 40
    assert figures["sndr_db"] > 43.5


def test_command_prints_the_worst_draw(capsys):
    run.main(["--seeds", "2"])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and lines[-2].startswith("sndr_db = ") and lines[-1].startswith("sndr_raw_db = ")
