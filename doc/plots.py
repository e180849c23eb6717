#!/usr/bin/env python3
"""Plots for the datasheet, from the run folders that the benches leave in build/run."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "doc"


def tuning(folder):
    rows = list(csv.DictReader(open(folder / "tuning.csv")))
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        points = sorted((float(row["vctrl"]), float(row["mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band))
    axes.axhspan(600, 800, color="0.9")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("ring tuning by band, tt, schematic")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def lock(folder):
    error = numpy.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    vctrl = numpy.loadtxt(folder / "vctrl.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(error[:, 0] * 1e6, error[:, 1] * 1e12, marker=".", linewidth=0.8)
    bottom.axhline(0, color="0.6", linewidth=0.5)
    bottom.set_ylabel("feedback late (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title("settling run at tt, N = 16: oscillator and divider fitted, the rest transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


if __name__ == "__main__":
    tuning(pathlib.Path(sys.argv[1]))
    lock(pathlib.Path(sys.argv[2]))
