#!/usr/bin/env python3
# ==============================================================================
# model_plots.py: DNL, INL and spectrum plots from a model run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SAMPLE_RATE = 1e6


def read_csv(path, columns):
    if not path.is_file():
        sys.exit(f"model_plots: no {path}; run the model bench first")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        sys.exit(f"model_plots: {path} is not {columns} columns of numbers")
    return data


def linearity_plot(run, label, target):
    data = read_csv(run / "linearity.csv", 3)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(data[:, 0], data[:, 1], linewidth=0.6, color="#1f4e9c")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(data[:, 0], data[:, 2], linewidth=0.8, color="#9c1f3a")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(0, 1023)
    top.set_title(f"Trimmed model, code-density ramp, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def spectrum_plot(run, label, target):
    data = read_csv(run / "spectrum.csv", 2)
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(data[:, 0] * SAMPLE_RATE / 1e3, data[:, 1], linewidth=0.5, color="#1f4e9c")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_ylim(-130, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Trimmed model, 100 kHz sine, 8192 conversions, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Plots of a model bench run folder.")
    parser.add_argument("run", type=Path, help="the model bench's run folder of one corner")
    parser.add_argument("label", help="corner and run named in the titles")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(argv)
    linearity_plot(options.run, options.label, options.out / "model_linearity.png")
    spectrum_plot(options.run, options.label, options.out / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
