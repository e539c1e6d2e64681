import numpy as np
import pytest

from benches.late import BenchError, errors, word_of
from gauge.measure import late_code_error, rise_delays, threshold_code
from gauge.waveform import WaveformError

VDD = 1.8


def test_threshold_code_known_words():
    assert threshold_code([], 1) == 0b100000
    assert threshold_code([1], 2) == 0b110000
    assert threshold_code([1, 0, 1, 1, 0], 6) == 0b101101


def test_threshold_code_keeps_bit_order():
    assert threshold_code([1, 0], 3) == 0b101000
    assert threshold_code([0, 1], 3) == 0b011000


@pytest.mark.parametrize("before, slice_number", [([1], 1), ([], 2), ([2], 2), ([], 0), ([0] * 6, 7)])
def test_threshold_code_rejects_bad_input(before, slice_number):
    with pytest.raises(ValueError):
        threshold_code(before, slice_number)


def test_late_code_error_against_both_sides():
    assert late_code_error(0b100000, 0b100000, above=True) == 0
    assert late_code_error(0b100000, 0b100000, above=False) == 1
    assert late_code_error(0b011111, 0b100000, above=False) == 0
    assert late_code_error(0b011111, 0b100000, above=True) == 1


def test_late_code_error_bits_left_at_reset():
    # slice 1 undecided and never corrected leaves every bit at 0
    assert late_code_error(0, 0b100000, above=True) == 32
    assert late_code_error(0, 0b100000, above=False) == 31
    assert late_code_error(0b101000, 0b110000, above=True) == 8


def clock_and_signal(delays, period=25e-9, step=10e-12):
    """Falling clock edges at 10, 35, 60 ... ns and a signal that rises the given delay after
    each and falls half a period later."""
    time = np.arange(0, period * (len(delays) + 1) + 10e-9, step)
    falls = 10e-9 + period * np.arange(len(delays) + 1)
    clock = np.where(((time - 10e-9) % period) < period / 2, 0.0, VDD)
    clock[time < 10e-9] = VDD
    signal = np.zeros_like(time)
    for fall, delay in zip(falls, delays):
        signal[(time >= fall + delay) & (time < fall + period / 2 + 5e-9)] = VDD
    return time, clock, signal


def test_rise_delays_in_window_order():
    time, clock, signal = clock_and_signal([2e-9, 5e-9])
    assert np.allclose(rise_delays(time, clock, signal, VDD), [2e-9, 5e-9], atol=20e-12)
    time, clock, signal = clock_and_signal([5e-9, 2e-9])
    assert np.allclose(rise_delays(time, clock, signal, VDD), [5e-9, 2e-9], atol=20e-12)


def test_rise_delays_missing_edge_fails():
    time, clock, signal = clock_and_signal([2e-9, 5e-9])
    signal[(time > 35e-9) & (time < 60e-9)] = 0.0
    with pytest.raises(WaveformError):
        rise_delays(time, clock, signal, VDD)


def test_word_of_reads_msb_first():
    assert word_of([VDD, 0, 0, 0, 0, 0], VDD) == 32
    assert word_of([0, 0, 0, 0, 0, VDD], VDD) == 1
    assert word_of([VDD, VDD, 0, VDD, 0, 0], VDD) == 0b110100


def test_word_of_undecided_output_fails():
    with pytest.raises(BenchError):
        word_of([VDD, VDD / 2, 0, 0, 0, 0], VDD)


def point(offset, word):
    return dict(offset=offset, word=word)


def test_errors_of_the_two_fixtures():
    # slice 1 against 100000, slice 2 (slice 1 held at 1) against 110000
    assert errors([point(1e-9, 0b100000), point(-1e-9, 0b100000), point(-1e-3, 0b011111),
                   point(1e-3, 0b011111)], "1") == [0, 1, 0, 1]
    assert errors([point(1e-9, 0b110000), point(-1e-9, 0b101111), point(-1e-3, 0b100000),
                   point(1e-3, 0b000000)], "2") == [0, 0, 15, 48]


def converter_record(ready5, ready6, late_windows=()):
    """Timing-bench columns for 14 falling edges: EARLY at 7 ns, DEADLINE at 12 ns, READY5 and
    READY6 at the given delays in the twelve windows after the first, the late flag set in the
    listed windows."""
    count = 13
    time, clock, early = clock_and_signal([7e-9] * count)
    deadline = clock_and_signal([12e-9] * count)[2]
    delays5 = [6e-9] + list(ready5)
    delays6 = [7e-9] + list(ready6)
    fives = clock_and_signal(delays5)[2]
    sixes = clock_and_signal(delays6)[2]
    late = np.zeros_like(time)
    for window in late_windows:
        start = 10e-9 + 25e-9 * (window + 1) + 12e-9
        late[(time > start) & (time < start + 20e-9)] = VDD
    return {"time": time, "clk": clock, "early": early, "deadline": deadline, "ready5": fives,
            "ready6": sixes, "late": late}


def test_deadline_figures_known_gaps():
    from benches.timing import CODES, deadline_figures
    ready5 = [6e-9] * len(CODES)
    ready6 = [7e-9] * len(CODES)
    ready5[3], ready6[8] = 6.5e-9, 9e-9
    early_gaps, deadline_gaps, late, early, deadline = deadline_figures(converter_record(ready5, ready6), VDD)
    assert min(early_gaps) == pytest.approx(0.5e-9, abs=30e-12)
    assert min(deadline_gaps) == pytest.approx(3e-9, abs=30e-12)
    assert late == 0
    assert np.allclose(early, 7e-9, atol=30e-12) and np.allclose(deadline, 12e-9, atol=30e-12)


def test_deadline_figures_count_late_flags():
    from benches.timing import CODES, deadline_figures
    record = converter_record([6e-9] * len(CODES), [7e-9] * len(CODES), late_windows=(2, 5))
    assert deadline_figures(record, VDD)[2] == 2
