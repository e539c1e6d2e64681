import os
import sys

from gauge.measure import code_errors, decision_margins
from gauge.waveform import column, conversions, read_wrdata, WaveformError

CODES = [0, 15, 16, 31, 32, 47, 48, 63]


def figures(data, vdd, vref):
    time = column(data, "time")
    margins = decision_margins(time, column(data, "clk"), column(data, "swp6"),
                               column(data, "swn6"), vdd)[1:1 + len(CODES)]
    if len(margins) != len(CODES):
        raise WaveformError(f"{len(margins)} decision windows, expected {len(CODES)}")
    sampled, vdiff, codes = conversions(data, vdd, skip=1, count=len(CODES))
    errors = code_errors(vdiff, codes, vref)
    return codes, margins, errors


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "timing.dat"))
    codes, margins, errors = figures(data, float(os.environ["SIGNOFF_VDD"]),
                                     float(os.environ["SIGNOFF_VREF"]))

    print("codes " + " ".join(str(code) for code in codes))
    print("margins_ns " + " ".join(f"{margin * 1e9:.3f}" for margin in margins))
    print(f"code_errors = {int(sum(errors != 0))}")
    print(f"margin_ns = {min(margins) * 1e9:.4f}")


if __name__ == "__main__":
    sys.exit(main())
