import math
import re
import sys
from pathlib import Path

STAGES = Path("sky130hd") / "ceres_control" / "base"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{what} is {text}")
    return value


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} lines where one was expected")
    return found[0]


def last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ValueError(f"{what}: no line")
    return found[-1]


# TIMING
def worst_slack(text, side):
    """Worst slack in ns from OpenSTA's report_worst_slack; side is "max" (setup) or "min" (hold)."""
    return number(only(rf"^worst slack {side} ({NUMBER})\s*$", text, f"worst {side} slack"), f"worst {side} slack")


# ROUTING
def drc_violations(report, route_log):
    """Violations in the detailed router's report, which must agree with the count in its last iteration."""
    count = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    logged = int(last(r"Number of violations = (\d+)", route_log, "routing violations"))
    if count != logged:
        raise ValueError(f"the DRC report holds {count} violations but the router logged {logged}")
    return count


def antenna_violations(route_log):
    """Nets that break an antenna rule at the last check_antennas of detailed routing."""
    return int(last(r"ANT-0002\] Found (\d+) net violations", route_log, "antenna check"))


# POWER
def power_mw(report):
    """Total power in mW from report_power, with every pin's activity taken from the VCD."""
    annotated = int(only(r"^vcd\s+(\d+)\s*$", report, "VCD activity"))
    unannotated = int(only(r"^unannotated\s+(\d+)\s*$", report, "activity annotation"))
    if annotated == 0 or unannotated != 0:
        raise ValueError(f"{unannotated} pins without activity and {annotated} from the VCD")
    columns = only(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", report, "power total")
    return number(columns[3], "total power") * 1e3


# DESIGN
def design(report_log):
    """Cells other than fill and tap cells, their area in um2 and the core's utilisation in %."""
    area, utilisation = only(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", report_log, "design area")
    table = report_log.split("Cell type report:", 1)
    if len(table) != 2:
        raise ValueError("no cell type report")
    counts = {}
    for line in table[1].splitlines()[1:]:
        row = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+{NUMBER}\s*$", line)
        if not row:
            break
        counts[row[1]] = int(row[2])
    if "Total" not in counts:
        raise ValueError("the cell type report has no total")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    return cells, number(area, "area"), number(utilisation, "utilisation")


def figures(folder):
    folder = Path(folder)
    logs = folder / "orfs" / "logs" / STAGES
    reports = folder / "orfs" / "reports" / STAGES
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    slow, fast = read(folder / "slow.log"), read(folder / "fast.log")
    return {
        "setup_slack_slow_ns": worst_slack(slow, "max"),
        "hold_slack_slow_ns": worst_slack(slow, "min"),
        "setup_slack_fast_ns": worst_slack(fast, "max"),
        "hold_slack_fast_ns": worst_slack(fast, "min"),
        "drc_violations": drc_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antenna_violations(route_log),
        "controller_power_mw": power_mw(read(folder / "typical.log")),
    }


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m measure.flow_bench RUN_FOLDER")
    folder = Path(sys.argv[1])
    try:
        cells, area, utilisation = design(read(folder / "orfs" / "logs" / STAGES / "6_report.log"))
        values = figures(folder)
    except (OSError, ValueError) as error:
        sys.exit(f"flow_bench: {error}")
    print(f"{cells} cells besides fill and taps, {area:.0f} um2, {utilisation:.0f}% of the core")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
