import os
import sys

from gauge.measure import mean_power
from gauge.waveform import column, crossings, read_wrdata, WaveformError


def figures(data, vdd):
    """Mean power over conversions 3 to 18, from the board side of both packages."""
    time = column(data, "time")
    rises = crossings(time, column(data, "clk"), vdd / 2, 1)
    if len(rises) < 19:
        raise WaveformError(f"{len(rises)} clock periods, need 19")
    start, stop = rises[2], rises[18]

    supply = mean_power(time, [(column(data, "vddb"), column(data, "iddb"))], start, stop)
    reference = mean_power(time, [(column(data, "vrefb"), column(data, "irefb"))], start, stop)
    return supply, reference


def main():
    folder = os.environ["SIGNOFF_DIR"]
    data = read_wrdata(os.path.join(folder, "power.dat"))
    supply, reference = figures(data, float(os.environ["SIGNOFF_VDD"]))

    print(f"vdd_uw = {supply * 1e6:.2f}")
    print(f"vref_uw = {reference * 1e6:.2f}")
    print(f"total_uw = {(supply + reference) * 1e6:.2f}")


if __name__ == "__main__":
    sys.exit(main())
