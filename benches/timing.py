import os
import sys

import numpy as np

from gauge.measure import code_errors, decision_margins, rise_delays
from gauge.waveform import column, conversions, crossings, read_wrdata, sample, WaveformError

CODES = [0, 1, 2, 15, 16, 31, 32, 47, 48, 61, 62, 63]


def figures(data, vdd, vref):
    time = column(data, "time")
    clock = column(data, "clk")
    margins = decision_margins(time, clock, column(data, "swp6"), column(data, "swn6"), vdd)[1:1 + len(CODES)]
    if len(margins) != len(CODES):
        raise WaveformError(f"{len(margins)} decision windows, expected {len(CODES)}")
    sampled, vdiff, codes = conversions(data, vdd, skip=1, count=len(CODES))
    errors = code_errors(vdiff, codes, vref)
    return codes, margins, errors


def deadline_figures(data, vdd):
    """Per code-centre conversion: EARLY after slice 5's READY, DEADLINE after slice 6's READY,
    and the late flag just before the next falling edge."""
    time = column(data, "time")
    clock = column(data, "clk")
    window = slice(1, 1 + len(CODES))
    early = rise_delays(time, clock, column(data, "early"), vdd)[window]
    deadline = rise_delays(time, clock, column(data, "deadline"), vdd)[window]
    ready5 = rise_delays(time, clock, column(data, "ready5"), vdd)[window]
    ready6 = rise_delays(time, clock, column(data, "ready6"), vdd)[window]
    if len(ready6) != len(CODES):
        raise WaveformError(f"{len(ready6)} deadline windows, expected {len(CODES)}")
    falls = crossings(time, clock, vdd / 2, -1)[2:2 + len(CODES)]
    if len(falls) != len(CODES):
        raise WaveformError(f"{len(falls)} edges to read the late flag at, expected {len(CODES)}")
    flags = sample(time, column(data, "late"), falls - 0.1e-9)
    return early - ready5, deadline - ready6, int(np.sum(flags > vdd / 2)), early, deadline


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(os.path.join(folder, "timing.dat"))
    codes, margins, errors = figures(data, vdd, float(os.environ["SIGNOFF_VREF"]))
    early_gaps, deadline_gaps, late, early, deadline = deadline_figures(data, vdd)

    print("codes " + " ".join(str(code) for code in codes))
    print("errors " + " ".join(str(error) for error in errors))
    print("margins_ns " + " ".join(f"{margin * 1e9:.3f}" for margin in margins))
    print(f"code_errors = {int(sum(errors != 0))}")
    print(f"max_error_lsb = {int(np.max(np.abs(errors)))}")
    print(f"margin_ns = {min(margins) * 1e9:.4f}")
    print(f"early_ns = {np.mean(early) * 1e9:.4f}")
    print(f"deadline_ns = {np.mean(deadline) * 1e9:.4f}")
    print(f"early_after_ready5_ns = {min(early_gaps) * 1e9:.4f}")
    print(f"deadline_after_ready6_ns = {min(deadline_gaps) * 1e9:.4f}")
    print(f"late_conversions = {late}")


if __name__ == "__main__":
    sys.exit(main())
