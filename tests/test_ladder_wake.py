import math
from pathlib import Path

import numpy as np
import pytest

from benches.ladder_wake import TAPS, figures, final_value, read_operating_point, settle_time
from gauge.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 80e-6 + 1e-9, 0.1e-6)
TAU = 5e-6


def decay(start, size, tau=TAU):
    """A node that jumps to final + size at start and decays to final = 1 V."""
    value = np.where(TIME < start, 0.0, 1.0 + size * np.exp(-(TIME - start) / tau))
    return value


def test_settle_time_of_an_exponential():
    value = decay(10e-6, 0.1)
    expected = 10e-6 + TAU * math.log(100)
    assert settle_time(TIME, value, 1.0) == pytest.approx(expected, abs=0.05e-6)


def test_settle_time_from_below_and_after_an_overshoot():
    assert settle_time(TIME, decay(10e-6, -0.1), 1.0) == pytest.approx(10e-6 + TAU * math.log(100), abs=0.05e-6)
    ringing = 1.0 + 0.01 * np.exp(-TIME / TAU) * np.cos(2 * np.pi * TIME / 20e-6)
    # the last excursion beyond 1 mV ends after the first pass through the band
    settled = settle_time(TIME, ringing, 1.0)
    assert settled > 10e-6
    assert np.all(np.abs(ringing[TIME > settled + 0.1e-6] - 1.0) <= 1e-3)


def test_settle_time_of_a_node_that_never_settles():
    with pytest.raises(WaveformError):
        settle_time(TIME, 1.0 + 0.01 * (TIME > 0), 1.0)


def test_final_value_needs_a_quiet_end():
    assert final_value(TIME, decay(10e-6, 0.1)) == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(WaveformError):
        final_value(TIME, decay(10e-6, 0.1, tau=30e-6))
    with pytest.raises(WaveformError):
        final_value(TIME[:50], decay(10e-6, 0.1)[:50])


def test_operating_point_file():
    working = read_operating_point(CASES / "ladder_wake_op.dat")
    assert working["lada0"] == pytest.approx(0.9125)
    assert working["ladb14"] == pytest.approx(1.2875)
    assert working["top"] == pytest.approx(1.35)


@pytest.mark.parametrize("name", ["ladder_wake_op_garbled.dat", "ladder_wake_op_truncated.dat", "no_such_file.dat"])
def test_operating_point_file_unreadable(name):
    with pytest.raises(WaveformError):
        read_operating_point(CASES / name)


def record(slow_tap, slow_start):
    data = {"time": TIME}
    for tap in TAPS:
        data[tap] = decay(slow_start if tap == slow_tap else 10e-6, 0.1)
    return data


@pytest.mark.parametrize("slow_tap", ["lada3", "ladb14"])
def test_figures_pick_the_slowest_tap(slow_tap):
    working = {tap: 1.0 for tap in TAPS}
    settled, slowest, gap = figures(record(slow_tap, 30e-6), working)
    assert slowest == slow_tap
    assert settled == pytest.approx(30e-6 + TAU * math.log(100), abs=0.05e-6)
    assert gap < 1e-5


def test_figures_report_the_gap_to_the_working_point():
    working = {tap: 1.0 for tap in TAPS}
    working["ladb7"] = 1.004
    assert figures(record("lada0", 20e-6), working)[2] == pytest.approx(4e-3, abs=1e-5)


def test_figures_fail_without_a_tap():
    working = {tap: 1.0 for tap in TAPS}
    data = record("lada0", 20e-6)
    del data["ladb9"]
    with pytest.raises(WaveformError):
        figures(data, working)
    del working["lada4"]
    with pytest.raises(WaveformError):
        figures(record("lada0", 20e-6), working)
