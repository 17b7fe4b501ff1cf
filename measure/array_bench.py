"""Binary weights of both stage-2 arrays, measured on the core, and the model's SNDR with those weights.

Each array in turn is switched onto port 2 of comparator 0 and precharged as in a transfer cycle. A clock after
its release, so that the release's own step is left out, its groups 16, 8, 4, 2 and 1 move to VSS one a clock,
as the LSB trials do. The step of the array node at each move
gives that group's share of the array. The model then converts its 4096-point sine with every part ideal except
these weights, at this corner's port gain and stage-2 gain, so the figure moves only with the arrays' ratios."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from measure import mismatch_bench, session, waves
from measure.converter import TCLK, edge
from model import parameters, spectrum
from model.converter import ARRAY_UNITS, STAGE2_UNITS, Converter

ARRAYS = ("up", "down")
FIRST = 2          # transfer cycle of the first array
SPAN = 10          # clocks an array takes, with a clock of rest after it
READ = 0.1e-9      # the node is read this long before each move


def start_of(index):
    return FIRST + SPAN * index


def schedule(vdd, tcq):
    """Waves of comparator 0's port-2 paths, the precharge and each unit group of both arrays."""
    high = vdd
    waves_ = {name: mismatch_bench.Wave(high if name in ("sel0", "sel3", "sel6") else 0.0)
              for name in [f"sel{path}" for path in range(9)] + [f"pre_{array}" for array in ARRAYS]
              + [f"d_{array}{bit}" for array in ARRAYS for bit in range(5)]}
    for index, array in enumerate(ARRAYS):
        n = start_of(index)
        at = lambda clocks: edge(n + clocks) + tcq
        waves_["sel0"].set(at(0), 0)
        waves_[f"sel{1 + index}"].set(at(0), high)
        waves_[f"pre_{array}"].set(at(0), high)
        waves_[f"pre_{array}"].set(at(1), 0)
        for move, bit in enumerate(range(4, -1, -1)):
            waves_[f"d_{array}{bit}"].set(at(2 + move), high)
        for bit in range(5):
            waves_[f"d_{array}{bit}"].set(at(8), 0)
        waves_[f"sel{1 + index}"].set(at(8), 0)
        waves_["sel0"].set(at(8), high)
    return waves_


def read_instants(index, tcq):
    """Before the first move, and before each later one and after the last."""
    n = start_of(index)
    return [edge(n + 2 + move) + tcq - READ for move in range(6)]


def group_shares(levels):
    """Share of each moved group in the moved total, from the node levels before and after every move."""
    steps = -np.diff(np.asarray(levels, dtype=float))
    if steps.size != len(STAGE2_UNITS):
        raise ValueError(f"{steps.size} steps read, {len(STAGE2_UNITS)} wanted")
    if np.any(steps <= 0):
        raise ValueError("a group's move did not lower the array node")
    return steps / steps.sum()


def core_line():
    stage2 = lambda array: " ".join(f"d_{array}{bit}" for bit in range(5))
    return ("XCORE vdd_pin 0 vin_pin vref1_pin vref2_pin clk_pin 0 0 0 0 0 0 0 0 0 0 0 0 pre_up pre_down "
            f"{stage2('up')} {stage2('down')} " + " ".join(f"sel{path}" for path in range(9))
            + " 0 0 0 cmp0 cmp1 cmp2 ceres_core")


def deck(sources, vref1, header, netlist):
    text = mismatch_bench.deck(sources, 3 * vref1 / 4, header, netlist)
    return "\n".join(core_line() if line.startswith("XCORE ") else line for line in text.split("\n"))


def model_sndr(params, shares):
    """SNDR of the model with ideal units, noise and thresholds, and each array's measured group shares.

    The shares scale to the 31 moved units of an ideal array; the terminating unit keeps its own unit."""
    model = Converter(params, 0, mismatch=False, noise=False)
    for index, array in enumerate(ARRAYS):
        unit = params.unit_ff * 1e-15
        groups = np.append(np.asarray(shares[array]) * (ARRAY_UNITS - 1) * unit, unit)
        model.use_stage2_groups(index, groups)
    record = model.convert_sine(4096)
    return spectrum.sndr_db(record.codes, record.signal_bin)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref1, vref2 = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF1", "VREF2"))
    tcq = 0.86e-9 if vdd < 1.75 else 0.22e-9 if vdd > 1.85 else 0.45e-9
    sources = {name: wave.pwl(name) for name, wave in schedule(vdd, tcq).items()}
    (folder / "array.sp").write_text(deck(sources, vref1, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    vectors = ["v(xcore.up)", "v(xcore.down)"]
    stop = edge(start_of(len(ARRAYS))) + tcq
    with open(folder / "array.log", "w") as log, session.Spice(folder, "array.sp", log) as spice:
        spice.send("save " + " ".join(vectors))
        spice.run_to(stop, f"tran {mismatch_bench.TRAN_STEP} {stop + TCLK:.6e} 0 {mismatch_bench.TRAN_MAX}")
        table = spice.table(vectors)

    shares = {}
    for index, array in enumerate(ARRAYS):
        levels = waves.sample(table["time"], table[f"v(xcore.{array})"], read_instants(index, tcq))
        shares[array] = group_shares(levels)
        print(f"{array}: group shares " + " ".join(f"{value * 31:.4f}" for value in shares[array])
              + " units of 31 (ideal 16 8 4 2 1)")

    params = dataclasses.replace(parameters.load(), vref1_v=vref1, vref2_v=vref2)
    print(f"array_sndr_db = {model_sndr(params, shares):.3f}")


if __name__ == "__main__":
    sys.exit(main())
