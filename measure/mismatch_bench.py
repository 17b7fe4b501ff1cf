"""Thresholds of the three comparators in both phases, for one mismatch draw.

The circuit is the part of the core that carries the comparator offsets and the stage-dependent shift: the three
comparators with their clock gates and decision latches, the stage-1 top plates and Hi capacitors with their
release cells, the port mux, and the Up and Down arrays as the stage-2 cell itself. Stage-1 bottom plates are driven by the
bench, because their switches settle fully and carry no mismatch that reaches a threshold.

One ngspice process holds the circuit, and with it the mismatch draw, for the whole search. Every run is a
transient of its own from the operating point; between runs only the sources that change are altered."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import search, waves

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TCLK = 1 / 150e6
EDGE = 100e-12
TCQ = 0.45e-9
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8"
STAGE2_GROUPS = (16, 8, 4, 2, 1)
BRACKET = 48e-3           # 4 sigma at VIN of a 4 mV comparator offset behind a port-1 gain of about 1/3
RESOLUTION = 0.1e-3
KINDS = ("msb", "lsb0", "lsb31")

# SIMULATOR
# The thresholds rest on the charge that each release leaves on a floating plate. A truncation-error tolerance of
# trtol 0.4 in place of 7 puts short steps on the releases and decisions and lets the step grow to 1 ns between
# them. Every threshold then lies within one bisection step of runs with 10 ps steps or reltol 1e-5, which agree;
# runs with 20 ps steps miss by one step as well and take 1.6 times as long. reltol 1e-4 at the default trtol
# missed by two.
STEP = "1n"
OPTIONS = ".option klu trtol=0.4"
SAVED = [f"v(cmp{channel})" for channel in range(3)] + [f"v(top{channel})" for channel in range(3)] + ["v(up)", "v(down)"]
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted|no such command|non-increasing")

# ROUNDS
# Two settling cycles, then rounds of 12 cycles. Each probe starts with a track cycle; an LSB probe takes its array
# in its third and fourth cycles, so channel 2 shares Up with channel 0 without overlap. The first probe of each
# channel moves with the time since the operating point, by up to 1 mV at the top plate between no settling and
# two cycles, so each search round is a run of its own from the operating point. Only the bracket ends, which
# decide with margins of millivolts, share a run of two rounds.
SETTLE_CYCLES = 2
ROUND_CYCLES = 12
PLAN = {
    0: [("msb", 0), ("lsb0", 2), ("lsb31", 6)],
    1: [("msb", 0), ("lsb0", 2), ("lsb31", 6)],
    2: [("lsb0", 0), ("msb", 4), ("lsb31", 8)],
}
ARRAY = {0: "up", 1: "down", 2: "up"}


def nominal(kind, vref1, vref2):
    mid = vref1 * 3 / 4
    return mid + (31 * vref2 / 32 if kind == "lsb31" else 0.0)


class Wave:
    """A digital or DC level that changes at given times with a real edge. A change may name a probe in place of
    a value; the probe's level is filled in when the source is written, and the corners keep their times whatever
    the level. Changes may be given in any order (shared arrays get theirs from more than one channel); they are
    sorted when the source is written."""

    def __init__(self, start):
        self.start, self.changes = start, []

    def set(self, time, value):
        self.changes.append((time, value))

    def corners(self, name):
        points = [(0.0, self.start)]
        for time, value in sorted(self.changes, key=lambda change: change[0]):
            if value == points[-1][1]:
                continue
            if time <= points[-1][0]:
                raise ValueError(f"{name}: changes at {time:.4e} s overlap")
            points += [(time, points[-1][1]), (time + EDGE, value)]
        return points

    def pwl(self, name, levels):
        """Time and value of each corner, with the levels of the probes."""
        return " ".join(f"{time:.6e} {levels[value] if isinstance(value, tuple) else value:.6g}"
                        for time, value in self.corners(name))


def schedule(rounds, vdd, vref1, vref2, tcq):
    """Sources for rounds run back to back; a probe is named (channel, round, kind). Returns the waves by source
    name and the decision instant of each probe."""
    high = vdd
    edge = lambda cycle: TCLK / 2 + (cycle + SETTLE_CYCLES) * TCLK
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
        wave(f"pre_{array}", 0), wave(f"code_{array}", 0)

    decisions = {}
    for round_ in range(rounds):
        for channel, entries in PLAN.items():
            for kind, offset in entries:
                probe = (channel, round_, kind)
                start = round_ * ROUND_CYCLES + offset
                track, release = edge(start), edge(start + 1)
                for group in ("msb", "lsb", "offset"):
                    wave(f"bottom_{group}{channel}", 0).set(track + tcq, probe)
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
                    decisions[probe] = release + TCLK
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
                    wave(f"code_{array}", 0).set(decide + tcq, high)
                finish = decide + TCLK
                decisions[probe] = finish
                wave(f"cen{channel}", 0).set(finish + tcq, 0)
                wave(f"sel{path}", 0).set(finish + tcq, 0)
                wave(f"sel{3 * channel}", 0).set(finish + tcq, high)
                wave(f"code_{array}", 0).set(finish + tcq, 0)
                wave(f"trk{channel}", 0).set(finish + tcq, high)
                wave(f"hpre{channel}", 0).set(finish + tcq, high)
    return waves_, decisions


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
    # The arrays are the real cell, so their release keeps the latched enable that holds the top plate open
    # through the next rising edge.
    for array in ("up", "down"):
        code = " ".join([f"code_{array}"] * len(STAGE2_GROUPS))
        lines.append(f"XS2{array} vdd 0 ref2 vcm clki pre_{array} {code} {array} ceres_stage2")
    return lines


def check(output, command):
    """Raises on the first error that ngspice printed in answer to a command."""
    found = FAILURE.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise RuntimeError(f"ngspice failed on '{command[:60]}': {line.strip()}")


class Spice:
    """An ngspice process in pipe mode. After each command it echoes a mark, and the command returns what ngspice
    printed up to the mark, or raises on an error in it or on the end of the process."""

    MARK = "@@ceres-mark@@"

    def __init__(self, folder, deck, log):
        self.log = log
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, command):
        self.process.stdin.write(f"{command}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise RuntimeError(f"ngspice ended with exit {self.process.wait()} during '{command[:60]}'")
            if line.rstrip("\r\n") == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        check(output, command)
        return output

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if self.process.poll() is None and error is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            if self.process.wait() != 0:
                raise RuntimeError(f"ngspice quit with exit {self.process.returncode}")
        elif self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def probe_names(count):
    """(channel, round, kind) of each input, as the searches hand them out: probe by probe over the nine
    searches, kind by kind and channel by channel within a probe."""
    return [((index % 9) % 3, index // 9, KINDS[(index % 9) // 3]) for index in range(count)]


def gains(levels, found):
    """Port-1 gain against VIN from the two MSB bracket ends, and the stage-2 step referred to VIN from the
    port-2 levels at codes 0 and 31, for each channel."""
    alpha1, step = [], []
    for channel in range(3):
        low, high = (channel, 0, "msb"), (channel, 1, "msb")
        alpha1.append(-(found[high]["top"] - found[low]["top"]) / (levels[high] - levels[low]))
        drop = found[(channel, 0, "lsb0")]["port2"] - found[(channel, 0, "lsb31")]["port2"]
        step.append(drop / 31 / alpha1[-1])
    return alpha1, step


def read_probes(table, decisions, vdd):
    """Decision, top plate and port-2 level of each probe, from a table that must cover them."""
    time = table["time"]
    found = {}
    for probe, instant in decisions.items():
        channel = probe[0]
        before, held = instant - 0.2e-9, instant - TCLK / 2 - 0.1e-9   # decision latched, next reset not begun
        if not time[0] <= held < before <= time[-1]:
            raise ValueError(f"the table from {time[0]:.4e} to {time[-1]:.4e} s misses probe {probe}")
        found[probe] = {
            "cmp": waves.sample(time, table[f"v(cmp{channel})"], before) > vdd / 2,
            "top": waves.sample(time, table[f"v(top{channel})"], held),
            "port2": waves.sample(time, table[f"v({ARRAY[channel]})"], held),
        }
    return found


class Bench:
    def __init__(self, spice, folder, sources, vdd):
        self.spice, self.folder, self.sources, self.vdd = spice, folder, dict(sources), vdd
        self.runs = 0

    def run(self, waves_, decisions, levels):
        """Alters the sources that differ from the last run, runs the transient to the last decision and returns
        the results of the probes."""
        for name, wave in sorted(waves_.items()):
            text = wave.pwl(name, levels)
            if self.sources[name] != text:
                self.spice.send(f"alter @v{name}[pwl] = [ {text} ]")
                self.sources[name] = text
        self.spice.send(f"tran {STEP} {max(decisions.values()):.6e} 0 {STEP}")

        # ngspice only warns when it cannot write a table, so an old one must not be left to read.
        table = self.folder / "thresholds.dat"
        table.unlink(missing_ok=True)
        self.spice.send("wrdata thresholds.dat " + " ".join(SAVED))
        self.runs += 1
        return read_probes(waves.read_table(table), decisions, self.vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref1, vref2 = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF1", "VREF2"))
    tcq = 0.86e-9 if vdd < 1.75 else 0.22e-9 if vdd > 1.85 else TCQ
    # Port 1 falls as VIN rises, so the comparator says 0 above its threshold.
    searches = [search.Search(f"{kind}{channel}", nominal(kind, vref1, vref2) - BRACKET, nominal(kind, vref1, vref2) + BRACKET,
                              RESOLUTION, decide=lambda result: not result["cmp"]) for kind in KINDS for channel in range(3)]

    # Sources for the bracket run, with both ends as two rounds, and for the one-round runs after it
    schedules = {rounds: schedule(rounds, vdd, vref1, vref2, tcq) for rounds in (1, 2)}
    waves_, decisions = schedules[2]
    sources = {name: wave.pwl(name, {probe: nominal(probe[2], vref1, vref2) for probe in decisions})
               for name, wave in waves_.items()}
    (folder / "thresholds.sp").write_text("\n".join([
        "* ceres-twostep comparator thresholds",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {KIT_CELLS}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".param tclk=6.666667e-9",
        OPTIONS,
        *circuit(),
        *(f"V{name} {name} 0 pwl({text})" for name, text in sorted(sources.items())),
        ".end", ""]))
    records = []

    with open(folder / "thresholds.log", "w") as log, Spice(folder, "thresholds.sp", log) as spice:
        for command in ("set wr_singlescale", "set wr_vecnames", "option numdgt=9", "save " + " ".join(SAVED)):
            spice.send(command)
        bench = Bench(spice, folder, sources, vdd)

        def simulate(inputs):
            # Inputs arrive probe by probe over the nine searches; each run takes one or two probes of each.
            rounds = len(inputs) // len(searches)
            if rounds not in schedules or rounds * len(searches) != len(inputs):
                raise ValueError(f"{len(inputs)} inputs for {len(searches)} searches")
            probes = probe_names(len(inputs))
            levels = dict(zip(probes, inputs))
            found = bench.run(*schedules[rounds], levels)
            records.append((levels, found))
            return [found[probe] for probe in probes]

        thresholds = search.run_all(searches, simulate)

    alpha1, step = gains(*records[0])
    for channel in range(3):
        print(f"channel {channel}: alpha1 {alpha1[channel]:.4f}, stage-2 step {step[channel] * 1e3:.4f} mV at VIN, thresholds "
              + " ".join(f"{kind} {thresholds[f'{kind}{channel}'] * 1e3:.3f}" for kind in KINDS) + " mV")
    print(f"offset_mv = {alpha1[0] * (thresholds['msb0'] - nominal('msb', vref1, vref2)) * 1e3:.4f}")
    for channel in range(3):
        msb = thresholds[f"msb{channel}"]
        print(f"stage_shift_mv = {(thresholds[f'lsb0{channel}'] - msb) * 1e3:.4f}")
        print(f"stage_shift_mv = {(thresholds[f'lsb31{channel}'] - 31 * step[channel] - msb) * 1e3:.4f}")
    print(f"runs = {bench.runs}")


if __name__ == "__main__":
    sys.exit(main())
