"""The behavioural model against the whole circuit on the sine bench's 48 samples, at one corner.

The whole circuit converts the sine of benches/sine.sp. The model takes its parameters at this corner from block
simulations in the same run: the port gain, aperture delay and each channel's skew from that whole-circuit run,
and the comparator's thresholds in both phases and each array's stage-2 step from one threshold run without
mismatch (the mismatch bench's schedule on comparator 0). Both use the same held inputs, mismatch and noise off."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import converter, mismatch_bench, sine, waves
from model import parameters
from model.converter import Converter

ROOT = Path(__file__).resolve().parent.parent
SINE_DECK = ROOT / "benches" / "sine.sp"
SAMPLES = 48
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted|singular matrix")


def whole_circuit_deck(header, netlist):
    """The sine bench's own deck behind the corner's models and cells, with the fixture written in."""
    body = SINE_DECK.read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^\.include\s+ceres_fixture\.inc\s*$", lambda match: converter.fixture_text(), body)
    if ".include ceres_fixture.inc" in body:
        raise ValueError(f"{SINE_DECK}: the fixture include was not replaced")
    return "\n".join(["* ceres-twostep whole circuit against the model", f".include {header}",
                      f".include {converter.KIT_CELLS}", f".include {netlist}", body])


def run_whole_circuit(folder, header, netlist):
    (folder / "whole.sp").write_text(whole_circuit_deck(header, netlist))
    (folder / "sine.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "whole.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "whole.log").write_text(done.stdout + done.stderr)
    found = FAILURE.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise RuntimeError(f"the whole-circuit run failed (exit {done.returncode}): "
                           + (found[0] if found else "see whole.log"))
    return waves.read_table(folder / "sine.dat")


def arrays_of(channels):
    """Stage-2 array of each judged sample. The first judged code is sample 0 after reset, on channel 0 and the
    Up array, and sample k uses channel k mod 3 and array k mod 2."""
    expected = [index % 3 for index in range(len(channels))]
    if list(channels) != expected:
        raise ValueError(f"the samples ran on channels {list(channels)[:6]}..., not 0, 1, 2 from sample 0")
    return ["up" if index % 2 == 0 else "down" for index in range(len(channels))]


def skews(channels, releases, instants):
    """Each channel's mean release less the uniformly spaced instant, in seconds."""
    channels, lag = np.asarray(channels), np.asarray(releases) - np.asarray(instants)
    return [float(np.mean(lag[channels == channel])) for channel in range(3)]


def worst_difference(model_codes, codes):
    model_codes, codes = np.asarray(model_codes), np.asarray(codes)
    if model_codes.shape != codes.shape or codes.size == 0:
        raise ValueError("model and transistor codes must pair up")
    return int(np.max(np.abs(model_codes - codes)))


def thresholds_run(folder, vdd, vref1, vref2, header, netlist):
    """Comparator 0 without mismatch: its thresholds in mV at its input, port gain and stage-2 gains in %."""
    item = mismatch_bench.measure(folder, 0, vdd, vref1, vref2, header, netlist)
    gain = item.port_gain()
    thresholds = {kind: item.difference_at(kind) * 1e3 for kind in mismatch_bench.KINDS}
    stage2 = {array: (item.stage2_step(array) / gain / (vref1 / 128) - 1) * 100 for array in ("up", "down")}
    return thresholds, gain, stage2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vref1, vref2 = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF1", "VREF2"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # WHOLE CIRCUIT
    table = run_whole_circuit(folder, header, netlist)
    figures = sine.judge(table, vdd, vref1, SAMPLES)
    channels = figures["channels"]
    arrays = arrays_of(channels)

    # BLOCK FIGURES AT THIS CORNER
    thresholds, thresholds_gain, stage2 = thresholds_run(folder, vdd, vref1, vref2, header, netlist)
    skew = skews(channels, figures["releases"], figures["instants"])
    params = parameters.load().with_measured(channel=0, thresholds_mv=thresholds, port_gain=figures["top_plate_gain"],
                                             stage2_gain_pct=stage2, aperture_ns=figures["aperture_ns"],
                                             skew_ps=[value * 1e12 for value in skew])
    for channel in (1, 2):
        params = params.with_measured(channel=channel, thresholds_mv=thresholds)
    params = dataclasses.replace(params, vref1_v=vref1, vref2_v=vref2)

    # MODEL ON THE SAME SAMPLES
    model = Converter(params, seed=0, mismatch=False, noise=False)
    time, source = table["time"], table["v(vin_src)"]
    held = model.held(lambda instants: waves.sample(time, source, instants), figures["instants"], channels)
    model_codes = model.convert(held, channels, arrays)

    print("codes " + " ".join(map(str, figures["codes"])))
    print("model " + " ".join(map(str, model_codes)))
    print(f"model parameters (from this run): port gain {figures['top_plate_gain']:.4f} (thresholds run "
          f"{thresholds_gain:.4f}), aperture {figures['aperture_ns']:.4f} ns, skew "
          + " ".join(f"{value * 1e12:.2f}" for value in skew) + " ps, thresholds "
          + " ".join(f"{kind} {value:.3f}" for kind, value in thresholds.items()) + " mV, stage-2 gain "
          + " ".join(f"{array} {value:.3f}" for array, value in stage2.items()) + " %")
    print(f"max_code_error = {figures['max_code_error']}")
    print(f"max_model_error = {worst_difference(model_codes, figures['codes'])}")


if __name__ == "__main__":
    sys.exit(main())
