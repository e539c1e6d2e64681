import numpy as np
import pytest

from gauge.measure import code_errors, decision_margins, max_code_error, mean_power
from gauge.waveform import WaveformError
from synthetic import PERIOD, VDD, VREF, clock_edges, ramp_wave, STEP


def test_code_errors_sign_and_size():
    vdiff = np.array([0.0125, -0.7875, 0.7875])
    codes = np.array([33, 0, 61])
    assert list(code_errors(vdiff, codes, VREF)) == [1, 0, -2]
    assert max_code_error(vdiff, codes, VREF) == 2
    assert max_code_error(vdiff[::-1], codes[::-1], VREF) == 2


def test_code_errors_rejects_mismatched_lengths():
    with pytest.raises(ValueError):
        code_errors([0.0, 0.1], [32], VREF)
    with pytest.raises(ValueError):
        code_errors([], [], VREF)


def test_mean_power_of_known_load():
    time = np.linspace(0, 100e-9, 1001)
    voltage = np.full_like(time, 1.8)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert mean_power(time, [(voltage, current)], 0, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert mean_power(time, [(voltage, current)], 50e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-3)
    assert mean_power(time, [(voltage, -current)], 0, 100e-9) == pytest.approx(-3.6e-3, rel=1e-3)


def test_mean_power_adds_supplies_and_checks_window():
    time = np.linspace(0, 100e-9, 1001)
    pairs = [(np.full_like(time, 1.8), np.full_like(time, -1e-4)),
             (np.full_like(time, 0.8), np.full_like(time, -2e-4))]
    assert mean_power(time, pairs, 10e-9, 90e-9) == pytest.approx(340e-6, rel=1e-6)
    with pytest.raises(WaveformError):
        mean_power(time, pairs, 10e-9, 120e-9)
    with pytest.raises(ValueError):
        mean_power(time, [], 10e-9, 90e-9)


def decision_record(decisions):
    """Clock record with slice 6 deciding at the given delays after each falling edge."""
    periods = len(decisions) + 1
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    edges, levels = clock_edges(periods)
    clock = ramp_wave(time, edges, levels)
    positive = np.zeros_like(time)
    negative = np.zeros_like(time)
    for n, (delay, side) in enumerate(decisions):
        start = n * PERIOD + PERIOD / 2 + delay
        stop = (n + 1) * PERIOD + 0.3e-9
        wave = ramp_wave(time, [start, stop], [0.0, VDD, 0.0], rise=0.1e-9)
        if side > 0:
            positive += wave
        else:
            negative += wave
    return time, clock, positive, negative


def test_decision_margins_known_values_either_side():
    time, clock, positive, negative = decision_record([(8e-9, 1), (9e-9, -1), (10.5e-9, 1)])
    margins = decision_margins(time, clock, positive, negative, VDD)
    # rising clock crosses half supply 0.15 ns after its edge, decisions 0.05 ns after theirs
    assert margins == pytest.approx([4.6e-9, 3.6e-9, 2.1e-9], abs=1e-12)


def test_decision_margins_worst_in_either_order():
    early_last = decision_record([(10e-9, 1), (7e-9, -1)])
    late_last = decision_record([(7e-9, -1), (10e-9, 1)])
    assert min(decision_margins(*early_last, VDD)) == pytest.approx(2.6e-9, abs=1e-12)
    assert min(decision_margins(*late_last, VDD)) == pytest.approx(2.6e-9, abs=1e-12)


def test_decision_margins_missing_decision_fails():
    time, clock, positive, negative = decision_record([(8e-9, 1), (9e-9, -1)])
    negative[:] = 0
    with pytest.raises(WaveformError):
        decision_margins(time, clock, positive, negative, VDD)


def test_decision_margins_double_decision_fails():
    time, clock, positive, negative = decision_record([(8e-9, 1), (9e-9, 1)])
    with pytest.raises(WaveformError):
        decision_margins(time, clock, positive, positive, VDD)
