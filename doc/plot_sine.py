"""Draws the codes of one sine run against the ideal quantizer, for the README."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import sine, waves  # noqa: E402


def main(folder, output, vdd=1.8, vref1=1.2):
    figures = sine.judge(waves.read_table(os.path.join(folder, "sine.dat")), vdd, vref1, samples=48)
    codes, ideal = np.array(figures["codes"]), np.array(figures["ideal"])
    sample = np.arange(codes.size)

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[3, 1])
    upper.plot(sample, ideal, "o", markerfacecolor="none", color="0.5", label="ideal quantizer")
    upper.plot(sample, codes, ".", color="C0", label="ADC code")
    upper.set_ylabel("code")
    upper.legend(loc="upper right", fontsize=8)
    lower.stem(sample, codes - ideal, basefmt=" ")
    lower.set_ylim(-2.5, 2.5)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sample")
    upper.set_title(f"48-sample sine at 17/48 fs, schematic, tt: worst error {figures['max_code_error']} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
