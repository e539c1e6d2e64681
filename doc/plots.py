"""Writes the datasheet's plots from the runs that `make plots` leaves in build/plots."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gauge.spectrum import spectrum_dbfs  # noqa: E402
from gauge.waveform import read_wrdata, column  # noqa: E402

LOOP_CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CORNERS = ("ss_cold", "ff_hot")
WINDOWS = {"a": "slice 1, window A, 0.9 V", "b": "slices 2 to 6, window B, 1.1 V"}


def run_folder(plots, bench, corner):
    folder = plots / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"no {bench} run at {corner} in {folder}")
    return folder


def finish(figure, axes, title, out):
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def trim_plot(plots, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in TRIM_CORNERS:
        rows = np.loadtxt(run_folder(plots, "trim", corner) / "trim_transfer.txt", dtype=str, ndmin=2)
        for lane, label in WINDOWS.items():
            chosen = rows[rows[:, 0] == lane]
            if not len(chosen):
                sys.exit(f"trim at {corner}: no transfer for lane {lane}")
            t = chosen[:, 1].astype(int)
            threshold = chosen[:, 2].astype(float)
            order = np.argsort(t)
            axes.plot(t[order], threshold[order], ".-", markersize=3, linewidth=0.8, label=f"{corner}, {label}")
    axes.axhline(50, color="red", linewidth=0.6)
    axes.axhline(-50, color="red", linewidth=0.6, label="range limit, +/-50 mV")
    axes.set_xlabel("correction t (fine steps)")
    axes.set_ylabel("threshold (mV)")
    finish(figure, axes, "trim transfer, extracted slice, trim bench", out)


def loop_plot(plots, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for corner in LOOP_CORNERS:
        data = read_wrdata(run_folder(plots, "ladder_loop", corner) / "ladder_loop.dat")
        frequency = column(data, "frequency")
        gain.semilogx(frequency, column(data, "tdb"), linewidth=0.9, label=corner)
        phase.semilogx(frequency, column(data, "tph"), linewidth=0.9, label=corner)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.set_title("reference loop broken at SENSE, ladder_loop bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def model_plot(plots, out):
    folder = run_folder(plots, "model", "tt")
    codes = np.loadtxt(folder / "model_codes.txt", dtype=int)
    power = spectrum_dbfs(codes)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(np.arange(1, len(power)), power[1:], linewidth=0.6, label="model output")
    axes.set_ylim(-110, 5)
    axes.set_xlabel(f"bin ({40e3 / len(codes):.2f} kHz each)")
    axes.set_ylabel("dBFS")
    finish(figure, axes, "model at tt, 19.365 MHz at -1 dBFS, ripple on, after trim", out)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py PLOTS_FOLDER")
    plots = Path(sys.argv[1])
    trim_plot(plots, ROOT / "doc" / "trim_transfer.png")
    loop_plot(plots, ROOT / "doc" / "ladder_loop.png")
    model_plot(plots, ROOT / "doc" / "model_spectrum.png")


if __name__ == "__main__":
    main()
