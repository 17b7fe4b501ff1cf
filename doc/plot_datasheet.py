"""Draws the datasheet's plots from the behavioural model and from the logs of one signoff run.

Usage: python3 doc/plot_datasheet.py build/signoff/ceres
The folder is what `signoff run signoff/ceres.toml` leaves; the agreement and dnl benches' logs are read from it."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import offsets, parameters, schedule  # noqa: E402
from model.converter import Converter  # noqa: E402
from model.spectrum import sndr_db  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "ss", "ff")
RAMP_STEP_LSB = 0.002


def printed(log, name):
    """Values printed as 'name = number' in a bench log."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", Path(log).read_text())]


def printed_list(log, name):
    found = re.findall(rf"(?m)^{name} ((?:\d+ ?)+)$", Path(log).read_text())
    if not found:
        raise ValueError(f"{log}: no '{name}' line")
    return np.array([int(value) for value in found[0].split()])


def transitions(model, channel, array, vref1):
    """Input of every code transition of one channel and array, from a fine ramp with noise off."""
    lsb = vref1 / 128
    levels = vref1 / 4 + np.arange(-1, 129, RAMP_STEP_LSB) * lsb
    count = levels.size
    codes = model.convert(levels, np.full(count, channel), np.full(count, array))
    if np.any(np.diff(codes) < 0):
        raise ValueError("the ramp's codes are not monotonic")
    return np.array([levels[np.argmax(codes >= code)] for code in range(1, 128)])


def dnl_plot(build):
    params = parameters.load()
    vref1 = params.vref1_v
    figure, axis = plot.subplots(figsize=(6.4, 3.0))
    for seed, mismatch, style, label in ((0, False, "-", "model, mismatch off"),
                                         (1, True, "-", "model, draw 1")):
        model = Converter(params, seed, mismatch=mismatch, noise=False)
        edges = transitions(model, 1, 1, vref1)
        dnl = np.diff(edges) / (vref1 / 128) - 1
        axis.step(np.arange(1, 127), dnl, style, where="mid", linewidth=0.9, label=label)
    for index, corner in enumerate(CORNERS):
        log = Path(build) / "spec" / "dnl" / corner / "command.log"
        for code, name in ((63, "dnl63_lsb"), (64, "dnl64_lsb")):
            values = printed(log, name)
            worst = max(values, key=abs)
            axis.plot(code + 0.15 * (index - 1), worst, "os^"[index], color=f"C{index + 2}",
                      label=f"transistors, {corner}" if code == 63 else None)
    axis.axhline(0.5, color="0.6", linewidth=0.6)
    axis.axhline(-0.5, color="0.6", linewidth=0.6)
    axis.set_xlim(20, 108)
    axis.set_ylim(-0.7, 0.7)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("DNL, channel 1 with the Down array (model, tt parameters) and the worst pair of the dnl bench",
                   fontsize=8)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_dnl.png", dpi=90)


def spectrum_plot(build):
    params = parameters.load()
    model = Converter(params, 1, mismatch=True, noise=True)
    record = model.convert_sine(4096)
    corrected = offsets.subtract(record.codes, record.channels, offsets.measure(model))
    spectrum = np.abs(np.fft.rfft(corrected - np.mean(corrected))) ** 2
    decibels = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    frequency = np.arange(spectrum.size) / record.codes.size * params.sample_rate_hz / 1e6

    log = Path(build) / "spec" / "agreement" / "tt" / "command.log"
    codes, model_codes = printed_list(log, "codes"), printed_list(log, "model")

    figure, (left, right) = plot.subplots(1, 2, figsize=(8.4, 3.0), width_ratios=[3, 2])
    left.plot(frequency, decibels, linewidth=0.6)
    left.set_ylim(-90, 5)
    left.set_xlabel("frequency (MHz)")
    left.set_ylabel("dBFS")
    left.set_title(f"model, 4096 points, draw 1, offsets subtracted: SNDR {sndr_db(corrected, record.signal_bin):.1f} dB",
                   fontsize=8)
    sample = np.arange(codes.size)
    right.plot(sample, codes, ".", label="transistors")
    right.plot(sample, model_codes, "o", markerfacecolor="none", color="0.4", label="model")
    right.set_xlabel("sample")
    right.set_ylabel("code")
    worst = int(np.max(np.abs(codes - model_codes)))
    right.set_title(f"48-sample sine at tt: model within {worst} LSB", fontsize=8)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_spectrum.png", dpi=90)


def timing_plot():
    """Outputs of the control from the schedule reference, from RST_N low through the first codes. Comparator 0
    decides a DC input of code 77, so the trials of sample 0 can be read off."""
    release, edges, level = 2, 26, 77
    decisions = []
    for edge in range(edges):
        value = 0
        for channel in range(3):
            # cmp is 1 (bit 0) when the trial code lies above the input's code
            step = (edge - schedule.first_sample(release) - 3 * channel) % 9
            target = {1: 1 << 6, 2: (level & 64) | 32}.get(step)
            if 4 <= step <= 8:
                target = (level & ~((1 << (9 - step)) - 1) | 1 << (8 - step))
            if target is not None and target > level:
                value |= 1 << channel
        decisions.append(value)
    rows = schedule.expected(release, decisions)
    traces = [("RST_N", [int(edge >= release) for edge in range(edges)])]
    traces += [(name, [row[key] >> 0 & 1 for row in rows]) for name, key in
               (("trk[0]", "trk"), ("hpre[0]", "hpre"), ("msb[0]", "msb"), ("lsb[0]", "lsb"), ("cen[0]", "cen"),
                ("pre[0]", "pre"))]
    traces += [("sel[0] Hi", [row["sel"] & 1 for row in rows]), ("sel[1] Up", [row["sel"] >> 1 & 1 for row in rows]),
               ("d2u[4]", [row["d2u"] >> 4 & 1 for row in rows]), ("DVALID", [row["dvalid"] for row in rows])]

    figure, axis = plot.subplots(figsize=(8.4, 4.2))
    for index, (name, values) in enumerate([("CLK", None)] + traces):
        base = (len(traces) - index) * 1.5
        if values is None:
            times = np.arange(0, edges, 0.5)
            levels = np.tile([1, 0], edges)
            axis.step(times, base + 0.8 * levels, where="post", linewidth=0.8, color="k")
        else:
            axis.step(np.arange(edges), base + 0.8 * np.array(values), where="post", linewidth=1.0)
        axis.text(-0.5, base + 0.3, name, ha="right", fontsize=7)
    codes = [(edge, row["dout"]) for edge, row in enumerate(rows) if row["dvalid"]]
    for edge, code in codes:
        axis.text(edge + 0.1, 0.3, f"DOUT={code}", fontsize=7)
    for mark, text in ((schedule.first_sample(release), "sample 0"), (schedule.first_sample(release) + 9, "its code")):
        axis.axvline(mark, color="0.7", linewidth=0.6, linestyle="--")
        axis.text(mark + 0.1, (len(traces) + 1) * 1.5, text, fontsize=7)
    axis.set_xlim(-0.2, edges)
    axis.set_yticks([])
    axis.set_xlabel("rising CLK edge")
    axis.set_title("One conversion after reset: channel 0, comparator 0 and the Up array, input at code 77 "
                   "(schedule reference)", fontsize=8)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_timing.png", dpi=90)


def main(build):
    timing_plot()
    dnl_plot(build)
    spectrum_plot(build)


if __name__ == "__main__":
    main(sys.argv[1])
