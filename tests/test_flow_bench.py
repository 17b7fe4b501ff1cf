import shutil
from pathlib import Path

import pytest

from measure import flow_bench as bench

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_folder(root):
    logs = root / "orfs" / "logs" / bench.STAGES
    reports = root / "orfs" / "reports" / bench.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final_report.log", logs / "6_report.log")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "sta_slow.log", root / "slow.log")
    shutil.copy(CASES / "sta_fast.log", root / "fast.log")
    shutil.copy(CASES / "power.log", root / "typical.log")
    return root


def text(name):
    return (CASES / name).read_text()


# WHOLE RUN
def test_known_run_gives_known_figures(tmp_path):
    values = bench.figures(run_folder(tmp_path))
    assert values == {
        "setup_slack_slow_ns": pytest.approx(-1.246),
        "hold_slack_slow_ns": pytest.approx(0.1482),
        "setup_slack_fast_ns": pytest.approx(0.2517),
        "hold_slack_fast_ns": pytest.approx(0.1042),
        "drc_violations": 0,
        "antenna_violations": 0,
        "controller_power_mw": pytest.approx(1.261928),
    }


@pytest.mark.parametrize("missing", ["slow.log", "fast.log", "typical.log",
                                     "orfs/reports/sky130hd/ceres_control/base/5_route_drc.rpt",
                                     "orfs/reports/sky130hd/ceres_control/base/drt_antennas.log",
                                     "orfs/logs/sky130hd/ceres_control/base/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    root = run_folder(tmp_path)
    (root / missing).unlink()
    with pytest.raises(FileNotFoundError):
        bench.figures(root)


# TIMING
def test_setup_and_hold_come_from_their_own_lines_in_either_order():
    swapped = "worst slack min -0.0310\nworst slack max 2.5000\n"
    assert bench.worst_slack(swapped, "max") == pytest.approx(2.5)
    assert bench.worst_slack(swapped, "min") == pytest.approx(-0.031)


@pytest.mark.parametrize("report", ["worst slack max INF\nworst slack min 0.1\n",
                                    "worst slack max\n",
                                    "worst slack min 0.1\n",
                                    "worst slack max -0.5\nworst slack max 0.2\n"])
def test_garbled_slack_fails(report):
    with pytest.raises(ValueError):
        bench.worst_slack(report, "max")


# ROUTING
def test_drc_count_follows_the_report_and_the_last_iteration():
    log = text("route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert bench.drc_violations(text("drc_two.rpt"), log) == 2


def test_drc_report_that_disagrees_with_the_router_fails():
    with pytest.raises(ValueError):
        bench.drc_violations(text("drc_two.rpt"), text("route.log"))
    with pytest.raises(ValueError):
        bench.drc_violations("", text("route.log").replace("Number of violations = 0.", "Number of violations = 5."))


def test_drc_without_a_logged_count_fails():
    with pytest.raises(ValueError):
        bench.drc_violations("", "detailed_route\n")


def test_antenna_count_is_the_last_check():
    log = text("route.log")
    earlier = log.replace("[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found 3 net violations.", 1)
    assert bench.antenna_violations(earlier) == 0
    later = log[::-1].replace(".snoitaloiv ten 0 dnuoF", ".snoitaloiv ten 4 dnuoF", 1)[::-1]
    assert bench.antenna_violations(later) == 4
    with pytest.raises(ValueError):
        bench.antenna_violations(log.replace("ANT-0002", "ANT-0000"))


# POWER
def test_power_is_the_total_in_milliwatts():
    assert bench.power_mw(text("power.log")) == pytest.approx(1.261928, rel=1e-6)


@pytest.mark.parametrize("change", [("unannotated     0", "unannotated     12"),
                                    ("vcd          1947", "vcd          0"),
                                    ("Total                7.545644e-04", "Total"),
                                    ("1.261928e-03", "nan")])
def test_power_without_full_activity_or_a_total_fails(change):
    with pytest.raises(ValueError):
        bench.power_mw(text("power.log").replace(*change))


# DESIGN
def test_design_counts_cells_without_fill_and_taps():
    assert bench.design(text("final_report.log")) == (1678 - 938 - 133, pytest.approx(5074), pytest.approx(52))
    with pytest.raises(ValueError):
        bench.design(text("final_report.log").replace("Design area", "Area"))
