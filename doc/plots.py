"""Writes doc/convert_tt.png and doc/ripple_tt.png from the convert and ripple runs at tt."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gauge.quantizer import ideal_code  # noqa: E402
from gauge.spectrum import spectrum_dbfs  # noqa: E402
from gauge.waveform import conversions, read_wrdata  # noqa: E402

VDD = 1.8
VREF = 0.8


def finish(figure, axes, title, out):
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def convert_plot(folder, out):
    sampled, vdiff, codes = conversions(read_wrdata(folder / "convert.dat"), VDD, skip=2, count=16)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.step(sampled * 1e9, ideal_code(vdiff, vref=VREF), where="mid", label="ideal 6-bit code")
    axes.plot(sampled * 1e9, codes, "o", markersize=4, label="converter")
    axes.set_xlabel("sampling instant (ns)")
    axes.set_ylabel("code")
    finish(figure, axes, "convert at tt, extracted slice, 2.5 MHz at -1 dBFS", out)


def ripple_plot(folder, out):
    sampled, vdiff, codes = conversions(read_wrdata(folder / "ripple.dat"), VDD, skip=4, count=64)
    power = spectrum_dbfs(codes)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(np.arange(1, len(power)), power[1:], bottom=-80)
    axes.axhline(-44, color="red", linewidth=0.8, label="spur limit, bins 2, 5 and 12")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("bin (625 kHz each)")
    axes.set_ylabel("dBFS")
    finish(figure, axes, "ripple at tt, extracted slice, 64 points, 30 mVpp at bin 5", out)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py CONVERT_RUN_FOLDER RIPPLE_RUN_FOLDER")
    convert_plot(Path(sys.argv[1]), ROOT / "doc" / "convert_tt.png")
    ripple_plot(Path(sys.argv[2]), ROOT / "doc" / "ripple_tt.png")


if __name__ == "__main__":
    main()
