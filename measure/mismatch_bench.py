"""Thresholds of the three comparators in both phases, for one mismatch draw.

The circuit is the part of the core that carries the comparator offsets and the stage-dependent shift: the three
comparators with their clock gates and decision latches, the stage-1 top plates and Hi capacitors with their
release cells, the port mux, and the Up and Down arrays with their release cells. Bottom plates are driven by the
bench, because their switches settle fully and carry no mismatch that reaches a threshold."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import search, waves

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TCLK = 1 / 150e6
EDGE = 100e-12
TCQ = 0.45e-9
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8"
STAGE2_GROUPS = (16, 8, 4, 2, 1)
BRACKET = 12e-3           # about 4 sigma of the offset at VIN
RESOLUTION = 0.1e-3

# One round of 12 cycles. Each probe starts with a track cycle; an LSB probe takes its array in its third
# and fourth cycles, so channel 2 shares Up with channel 0 without overlap.
ROUND_CYCLES = 12
PLAN = {
    0: [("msb", 0), ("lsb0", 2), ("lsb31", 6)],
    1: [("msb", 0), ("lsb0", 2), ("lsb31", 6)],
    2: [("lsb0", 0), ("msb", 4), ("lsb31", 8)],
}
ARRAY = {0: "up", 1: "down", 2: "up"}
LENGTH = {"msb": 2, "lsb0": 4, "lsb31": 4}


def nominal(kind, vref1, vref2):
    mid = vref1 * 3 / 4
    return mid + (31 * vref2 / 32 if kind == "lsb31" else 0.0)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


class Wave:
    """A digital or DC level that changes at given times with a real edge. Changes may be given in any order
    (shared arrays get theirs from more than one channel); they are sorted when the source is written."""

    def __init__(self, start):
        self.start, self.changes = start, []

    def set(self, time, value):
        self.changes.append((time, value))

    def line(self, name, node):
        points = [(0.0, self.start)]
        for time, value in sorted(self.changes, key=lambda change: change[0]):
            if value == points[-1][1]:
                continue
            if time <= points[-1][0]:
                raise ValueError(f"{name}: changes at {time:.4e} s overlap")
            points += [(time, points[-1][1]), (time + EDGE, value)]
        return f"V{name} {node} 0 {pwl(points)}"


def schedule(probes, vdd, vref1, vref2, tcq):
    """Sources for one run. probes[channel] lists (round, kind, level); returns source lines and decision times."""
    high, rounds = vdd, max(entry[0] for channel in probes.values() for entry in channel) + 1
    edge = lambda cycle: TCLK / 2 + (cycle + 2) * TCLK      # two settling cycles before the first round
    waves_ = {}

    def wave(name, start):
        return waves_.setdefault(name, Wave(start))

    for channel in range(3):
        wave(f"trk{channel}", high), wave(f"hpre{channel}", high), wave(f"cen{channel}", 0)
        for bit in range(3):
            wave(f"sel{3 * channel + bit}", high if bit == 0 else 0)
        for group in ("msb", "lsb", "offset"):
            wave(f"bottom_{group}{channel}", nominal("msb", vref1, vref2))
    for array in ("up", "down"):
        wave(f"pre_{array}", 0), wave(f"moved_{array}", vref2)

    decisions = {}
    for channel, entries in probes.items():
        for round_, kind, level in entries:
            start = round_ * ROUND_CYCLES + dict((k, c) for k, c in PLAN[channel])[kind]
            track, release = edge(start), edge(start + 1)
            for group in ("msb", "lsb", "offset"):
                wave(f"bottom_{group}{channel}", 0).set(track + tcq, level)
            wave(f"trk{channel}", 0).set(track + tcq, high)
            wave(f"hpre{channel}", 0).set(track + tcq, high)
            wave(f"sel{3 * channel}", 0).set(track + tcq, high)

            # Sampling edge: MSB trial 10, as in the first decision of a sample
            wave(f"trk{channel}", 0).set(release + tcq, 0)
            wave(f"hpre{channel}", 0).set(release + tcq, 0)
            wave(f"cen{channel}", 0).set(release + tcq, high)
            wave(f"bottom_msb{channel}", 0).set(release + tcq + 0.3e-9, vref1)
            wave(f"bottom_lsb{channel}", 0).set(release + tcq + 0.3e-9, 0)
            wave(f"bottom_offset{channel}", 0).set(release + tcq + 0.3e-9, vref1)
            if kind == "msb":
                decisions[(channel, round_, kind)] = release + TCLK
                wave(f"cen{channel}", 0).set(release + TCLK + tcq, 0)
                continue

            # Transfer cycle, then one LSB decision at stage-2 code 0 or 31
            array = ARRAY[channel]
            path = 3 * channel + (1 if array == "up" else 2)
            transfer, decide = edge(start + 2), edge(start + 3)
            wave(f"cen{channel}", 0).set(transfer + tcq, 0)
            wave(f"sel{3 * channel}", 0).set(transfer + tcq, 0)
            wave(f"sel{path}", 0).set(transfer + tcq, high)
            wave(f"pre_{array}", 0).set(transfer + tcq, high)
            wave(f"pre_{array}", 0).set(decide + tcq, 0)
            wave(f"cen{channel}", 0).set(decide + tcq, high)
            if kind == "lsb31":
                wave(f"moved_{array}", vref2).set(decide + tcq + 0.3e-9, 0)
            finish = decide + TCLK
            decisions[(channel, round_, kind)] = finish
            wave(f"cen{channel}", 0).set(finish + tcq, 0)
            wave(f"sel{path}", 0).set(finish + tcq, 0)
            wave(f"sel{3 * channel}", 0).set(finish + tcq, high)
            wave(f"moved_{array}", vref2).set(finish + tcq + 0.3e-9, vref2)
            wave(f"trk{channel}", 0).set(finish + tcq, high)
            wave(f"hpre{channel}", 0).set(finish + tcq, high)

    stop = edge(rounds * ROUND_CYCLES) + TCLK
    lines = [wave_.line(name, name) for name, wave_ in sorted(waves_.items())]
    return lines, decisions, stop


def circuit():
    lines = [
        "VVDD vdd_board 0 {vdd}", "RVDD vdd_board vdd 0.2",
        "VVREF1 ref1 0 {vref1}", "RVREF1 ref1 vcm 2", "XCVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100",
        "VVREF2 ref2 0 {vref2}",
        "VCLK clk_src 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})", "RCLK clk_src clk 50",
        "XCLKB clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkinv_4",
        "XCLKI clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4",
        "XMUX vdd 0 " + " ".join(f"sel{index}" for index in range(9)) + " hi0 hi1 hi2 up down p0 p1 p2 top0 top1 top2 q0 q1 q2 ceres_port_mux",
    ]
    for channel in range(3):
        counts = {"msb": 16, "lsb": 8, "offset": 8}
        for group, count in counts.items():
            lines += [f"XC{group}{channel}_{unit} top{channel} bottom_{group}{channel} {UNIT}" for unit in range(count)]
        lines += [f"XCHI{channel}_{unit} hi{channel} 0 {UNIT}" for unit in range(32)]
        lines += [
            f"XRTOP{channel} vdd 0 vcm clkb trk{channel} top{channel} ceres_release",
            f"XRHI{channel} vdd 0 vcm clkb hpre{channel} hi{channel} ceres_release",
            f"XGATE{channel} clkb cen{channel} 0 0 vdd vdd cclk{channel} sky130_fd_sc_hd__dlclkp_2",
            f"XCMP{channel} vdd 0 q{channel} p{channel} cclk{channel} outp{channel} outn{channel} ceres_comparator",
            f"XSET{channel} outp{channel} cmpb{channel} 0 0 vdd vdd cmp{channel} sky130_fd_sc_hd__nand2_1",
            f"XRST{channel} outn{channel} cmp{channel} 0 0 vdd vdd cmpb{channel} sky130_fd_sc_hd__nand2_1",
        ]
    for array in ("up", "down"):
        unit = 0
        for count in STAGE2_GROUPS:
            lines += [f"XC{array}_{unit + index} {array} moved_{array} {UNIT}" for index in range(count)]
            unit += count
        lines += [f"XC{array}_{unit} {array} ref2 {UNIT}",
                  f"XR{array} vdd 0 vcm clki pre_{array} {array} ceres_release"]
    return lines


def run(probes, folder, name, corner):
    vdd, vref1, vref2, tcq = corner
    sources, decisions, stop = schedule(probes, vdd, vref1, vref2, tcq)
    saved = ["v(clk)"] + [f"v(cmp{channel})" for channel in range(3)] + [f"v(top{channel})" for channel in range(3)] + [f"v(p{channel})" for channel in range(3)] + ["v(up)", "v(down)", "v(hi0)"]
    text = "\n".join([
        f"* ceres-twostep comparator thresholds, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {KIT_CELLS}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".param tclk=6.666667e-9",
        *circuit(), *sources,
        f".tran 20p {stop:.6e}",
        ".control", "save " + " ".join(saved), "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "wrdata thresholds.dat " + " ".join(saved), ".endc", ".end", ""])
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted", output):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp")
    table = waves.read_table(folder / "thresholds.dat")
    (folder / "thresholds.dat").rename(folder / f"{name}.dat")
    time = table["time"]
    found = {}
    for (channel, round_, kind), instant in decisions.items():
        before = instant - 0.2e-9   # decision latched, next reset not begun
        found[(channel, round_, kind)] = {
            "cmp": waves.sample(time, table[f"v(cmp{channel})"], before) > vdd / 2,
            "top": waves.sample(time, table[f"v(top{channel})"], instant - TCLK / 2 - 0.1e-9),
            "port2": waves.sample(time, table[f"v({ARRAY[channel]})"], instant - TCLK / 2 - 0.1e-9),
        }
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, vref1, vref2 = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF1", "VREF2"))
    tcq = 0.86e-9 if vdd < 1.75 else 0.22e-9 if vdd > 1.85 else TCQ
    kinds = ("msb", "lsb0", "lsb31")
    # Port 1 falls as VIN rises, so the comparator says 0 above its threshold.
    searches = [search.Search(f"{kind}{channel}", nominal(kind, vref1, vref2) - BRACKET, nominal(kind, vref1, vref2) + BRACKET,
                              RESOLUTION, decide=lambda result: not result["cmp"]) for kind in kinds for channel in range(3)]
    records = []

    def simulate(levels):
        # Inputs arrive probe by probe over the nine searches; each run takes one or two probes of each.
        probes = {channel: [] for channel in range(3)}
        for index, level in enumerate(levels):
            kind, channel = kinds[(index % 9) // 3], (index % 9) % 3
            probes[channel].append((index // 9, kind, level))
        found = run(probes, folder, f"round{len(records)}", (vdd, vref1, vref2, tcq))
        records.append((levels, found))
        return [found[(((index % 9) % 3), index // 9, kinds[(index % 9) // 3])] for index in range(len(levels))]

    thresholds = search.run_all(searches, simulate)

    # Gains from the bracket run: port 1 against VIN, and the array step at port 2
    levels, found = records[0]
    alpha1, step = [], []
    for channel in range(3):
        low, high = found[(channel, 0, "msb")], found[(channel, 1, "msb")]
        span = levels[channel + 9] - levels[channel]
        alpha1.append(-(high["top"] - low["top"]) / span)
        drop = found[(channel, 0, "lsb0")]["port2"] - found[(channel, 0, "lsb31")]["port2"]
        step.append(drop / 31 / alpha1[-1])

    for channel in range(3):
        print(f"channel {channel}: alpha1 {alpha1[channel]:.4f}, stage-2 step {step[channel] * 1e3:.4f} mV at VIN, thresholds "
              + " ".join(f"{kind} {thresholds[f'{kind}{channel}'] * 1e3:.3f}" for kind in kinds) + " mV")
    print(f"offset_mv = {alpha1[0] * (thresholds['msb0'] - nominal('msb', vref1, vref2)) * 1e3:.4f}")
    for channel in range(3):
        msb = thresholds[f"msb{channel}"]
        print(f"stage_shift_mv = {(thresholds[f'lsb0{channel}'] - msb) * 1e3:.4f}")
        print(f"stage_shift_mv = {(thresholds[f'lsb31{channel}'] - 31 * step[channel] - msb) * 1e3:.4f}")
    print(f"runs = {len(records)}")


if __name__ == "__main__":
    sys.exit(main())
