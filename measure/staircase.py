"""Whole-circuit runs with a staircase of DC input levels, one level for each sample, for threshold searches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ceres_fixture.inc"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FCLK = 150e6
PERIOD_CLOCKS = 3
LATENCY_CLOCKS = 9
RESET_NS = 20.0
FIRST_SAMPLE_EDGE = 5   # first rising edge after the reset synchroniser lets go of a release at 20 ns
BITS = 7


def fixture_text():
    """The fixture with $ROOT filled in and its includes made absolute, for a deck in another folder."""
    text = FIXTURE.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {(FIXTURE.parent / match[1]).resolve()}", text)


def sample_edge(index, tclk=1 / FCLK):
    return tclk / 2 + (FIRST_SAMPLE_EDGE + PERIOD_CLOCKS * index) * tclk


def staircase(levels, tclk=1 / FCLK, step=100e-12):
    """PWL points that hold each sample's level from just after the previous sample's edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        moved = sample_edge(index - 1, tclk) + 300e-12
        points += [(moved, levels[index - 1]), (moved + step, levels[index])]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def deck(levels, header, netlist, title="staircase"):
    tclk = 1 / FCLK
    stop = sample_edge(len(levels) - 1, tclk) + (LATENCY_CLOCKS + 2) * tclk
    saved = " ".join(["v(clk_pin)", "v(dvalid)"] + [f"v(dout{bit})" for bit in range(BITS)])
    return "\n".join([
        f"* ceres-twostep {title}",
        f".include {header}",
        f".include {KIT_CELLS}",
        f".include {netlist}",
        f".param fclk={FCLK:g} tclk={{1/fclk}} trst={RESET_NS:g}n",
        ".param tcq={vdd < 1.75 ? 0.86n : (vdd > 1.85 ? 0.22n : 0.45n)}",
        fixture_text(),
        f"VSIG vin_src 0 pwl({staircase(levels, tclk)})",
        "RSIG vin_src vin_pin 100",
        f".tran 20p {stop:.6e}",
        ".control",
        f"save {saved}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata codes.dat {saved}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def codes(table, vdd, count):
    """Codes of the first count samples, each checked against the clock edge that took it."""
    time = table["time"]
    edges = waves.crossings(time, table["v(clk_pin)"], vdd / 2)
    valid = waves.crossings(time, table["v(dvalid)"], vdd / 2)
    if valid.size < count:
        raise ValueError(f"only {valid.size} codes came out, {count} wanted")
    period = np.median(np.diff(edges))
    found = []
    for index, instant in enumerate(valid[:count]):
        taken = edges[edges < instant][-1] - LATENCY_CLOCKS * period
        if abs(taken - sample_edge(index, period)) > period / 4:
            raise ValueError(f"code {index} belongs to the edge at {taken * 1e9:.3f} ns, not to sample {index}")
        strobe = instant + period / 2
        found.append(sum(int(waves.sample(time, table[f"v(dout{bit})"], strobe) > vdd / 2) << bit for bit in range(BITS)))
    return found


def run(levels, folder, name, vdd):
    """Simulate one staircase and return its codes. Any ngspice error raises."""
    folder = Path(folder)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{name}.sp"
    path.write_text(deck(levels, header, netlist, name))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", text):
        raise RuntimeError(f"ngspice failed on {path}; see {log}")
    table = waves.read_table(folder / "codes.dat")
    (folder / "codes.dat").rename(folder / f"{name}.dat")
    return codes(table, vdd, len(levels))
