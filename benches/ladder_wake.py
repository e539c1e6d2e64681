import os
import sys
from pathlib import Path

import numpy as np

from gauge.waveform import WaveformError, column, read_wrdata

TAPS = [f"lad{window}{k}" for window in "ab" for k in range(15)]
BAND_V = 1e-3

# the last stretch of the record must be flat, so that its end is the final value
QUIET_S = 10e-6
QUIET_V = 0.1e-3


def settle_time(time, value, final, band=BAND_V):
    """Instant after which value stays within band of final, by linear interpolation."""
    error = value - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if not len(outside):
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError("the node is outside the band at the end of the record")
    edge = np.sign(error[last]) * band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - edge) * (t1 - t0) / (e0 - e1))


def final_value(time, value):
    """The end of the record, after checking that the last QUIET_S of it holds still."""
    if time[-1] - time[0] <= QUIET_S:
        raise WaveformError("the record is shorter than its quiet stretch")
    tail = value[time >= time[-1] - QUIET_S]
    if np.ptp(tail) > QUIET_V:
        raise WaveformError(f"still moving {np.ptp(tail) * 1e3:.3f} mV in the last {QUIET_S * 1e6:.0f} us")
    return float(value[-1])


def read_operating_point(path):
    """Node voltages of a one-row wrdata file written after an op."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise WaveformError(f"{path}: expected one row of values under the names")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not all(np.isfinite(values)):
        raise WaveformError(f"{path}: value not finite")
    return {name.lower(): value for name, value in zip(lines[0], values)}


def figures(data, working):
    """Settling time of the slowest tap, that tap, and the largest gap between the end of the
    wake and the operating point."""
    time = column(data, "time")
    slowest, latest, gap = None, -1.0, 0.0
    for tap in TAPS:
        value = column(data, tap)
        final = final_value(time, value)
        if tap not in working:
            raise WaveformError(f"no operating point for {tap}")
        gap = max(gap, abs(final - working[tap]))
        settled = settle_time(time, value, final)
        if settled > latest:
            slowest, latest = tap, settled
    return latest, slowest, gap


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("ladder_wake: SIGNOFF_DIR is not set; run the bench through signoff", file=sys.stderr)
        return 1
    try:
        data = read_wrdata(folder / "ladder_wake.dat")
        working = read_operating_point(folder / "ladder_wake_op.dat")
        settled, slowest, gap = figures(data, working)
    except WaveformError as error:
        print(f"ladder_wake: {error}", file=sys.stderr)
        return 1

    print(f"slowest tap {slowest}")
    print(f"top_final_v = {final_value(column(data, 'time'), column(data, 'top')):.4f}")
    print(f"working_point_mv = {gap * 1e3:.4f}")
    print(f"settle_us = {settled * 1e6:.2f}")

    # the wake must end at the working point; any other end state is a second one
    if gap > BAND_V:
        print(f"ladder_wake: the wake ended {gap * 1e3:.2f} mV from the operating point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
