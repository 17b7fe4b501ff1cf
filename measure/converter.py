"""The whole converter, with its control logic, in one transient whose DC input is set afresh for every sample.

The input of sample k is set just after the sampling edge of sample k - 1, and its code comes out nine clocks
after its own edge, so a search can choose each probe from the codes of the samples five and more before it."""

import os
import re
from pathlib import Path

import numpy as np

from measure import session, waves

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ceres_fixture.inc"
VSS_BONDS = ROOT / "benches" / "ceres_vss_bonds.inc"
BONDS = f".include {VSS_BONDS}"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FCLK = 150e6
TCLK = 1 / FCLK
PERIOD_CLOCKS = 3
LATENCY_CLOCKS = 9
RESET = 2 * TCLK        # RST_N rises here, before rising edge 2
FIRST_SAMPLE_EDGE = 7   # after two synchroniser edges and channel 0's pre-track, held and track cycles
BITS = 7
SETTLE = 0.5e-9          # the input moves this long after a sampling edge, once the top plate has opened
SAVED = ["v(clk_pin)", "v(dvalid)"] + [f"v(dout{bit})" for bit in range(BITS)]

# SIMULATOR
# KLU, the truncation tolerance that ngspice uses without XSPICE (it drops to 1 once a deck holds an XSPICE
# device), and a largest step of 50 ps. The README gives the comparison against a run at reltol 1e-5 and 5 ps.
OPTIONS = ".option klu"
XSPICE_TOLERANCE = "set xtrtol=7"
TRAN_STEP, TRAN_MAX = "20p", "50p"


def edge(index):
    """Rising clock edge by index; the clock source starts its first rise at half a period."""
    return TCLK / 2 + index * TCLK


def sample_edge(sample):
    return edge(FIRST_SAMPLE_EDGE + PERIOD_CLOCKS * sample)


def fixture_text():
    """The fixture with $ROOT filled in and its includes made absolute, for a deck in another folder."""
    text = FIXTURE.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {(FIXTURE.parent / match[1]).resolve()}", text)


def dc_source(level):
    return f"VSIG vin_src 0 dc {level:.6f}"


def deck(source, header, netlist, title):
    """The converter behind the given input source line, with VSS through its bond wires."""
    return "\n".join([
        f"* ceres-twostep {title}",
        f".include {header}",
        f".include {KIT_CELLS}",
        f".include {netlist}",
        f".param fclk={FCLK:g} tclk={{1/fclk}} trst={RESET:.6e}",
        OPTIONS,
        fixture_text(),
        BONDS,
        source,
        "RSIG vin_src vin_pin 100",
        ".end",
        "",
    ])


def read_codes(table, vdd, now):
    """Codes that have come out by now, by sample index; each DVALID pulse is checked against the sample edge
    nine clocks before it."""
    time = table["time"]
    found = {}
    for instant in waves.crossings(time, table["v(dvalid)"], vdd / 2):
        strobe = instant + TCLK / 2
        if strobe >= now:
            continue
        clocks = (instant - TCLK / 2) / TCLK - LATENCY_CLOCKS - FIRST_SAMPLE_EDGE
        sample = int(np.floor(clocks / PERIOD_CLOCKS + 0.5))
        if sample < 0 or abs(clocks - PERIOD_CLOCKS * sample) > 0.5:
            raise ValueError(f"a code at {instant * 1e9:.3f} ns belongs to no sample edge")
        found[sample] = sum(int(waves.sample(time, table[f"v(dout{bit})"], strobe) > vdd / 2) << bit for bit in range(BITS))
    return found


def convert(folder, vdd, choose, observe, first_level, most_samples, title="converter"):
    """Runs the converter sample by sample. choose(k) gives the input of sample k, or None once no more probes are
    wanted; observe(k, code) takes each code as it comes out. Returns the count of samples simulated."""
    folder = Path(folder)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / f"{title}.sp").write_text(deck(dc_source(first_level), header, netlist, title))
    stop_time = sample_edge(most_samples + 8)
    tran = f"tran {TRAN_STEP} {stop_time:.6e} 0 {TRAN_MAX}"
    seen, levels, last = set(), {0: first_level}, first_level
    with open(folder / f"{title}.log", "w") as log, session.Spice(folder, f"{title}.sp", log) as spice:
        spice.send(XSPICE_TOLERANCE)
        spice.send("save " + " ".join(SAVED))
        sample, finished = 1, False
        while True:
            spice.run_to(sample_edge(sample - 1) + SETTLE, tran)
            table = spice.table(SAVED)
            for index, code in sorted(read_codes(table, vdd, spice.time).items()):
                if index in levels and index not in seen:
                    seen.add(index)
                    observe(index, code)
            if finished and seen == set(levels):
                return sample
            if sample > most_samples:
                raise RuntimeError(f"the searches did not finish in {most_samples} samples")
            level = None if finished else choose(sample)
            if level is None:
                finished = True
            else:
                if level != last:
                    spice.send(f"alter vsig dc = {level:.7f}")
                levels[sample], last = level, level
            sample += 1
