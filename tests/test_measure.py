import numpy as np
import pytest

from gauge.measure import code_errors, decision_margins, fitted_gain, max_code_error, mean_power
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


def quantized(gain, offset_lsb, vdiff):
    return np.clip(np.floor(gain * vdiff / 0.025 + 32 + offset_lsb), 0, 63)


@pytest.mark.parametrize("gain", [0.97, 1.03, 2.0, 0.5])
def test_fitted_gain_of_known_slope(gain):
    ramp = np.linspace(-0.35, 0.35, 201)
    assert fitted_gain(ramp, quantized(gain, 0.4, ramp), VREF) == pytest.approx(gain, rel=0.003)

    # a 16-point sine, as in convert, carries about 1% of quantization error in its slope
    sine = 0.35 * np.sin(2 * np.pi * np.arange(16) / 16 + 0.3)
    assert fitted_gain(sine, quantized(gain, 0.4, sine), VREF) == pytest.approx(gain, rel=0.02)


def test_fitted_gain_sign_and_offset():
    vdiff = np.linspace(-0.5, 0.5, 41)
    assert fitted_gain(vdiff, quantized(1.0, 3.0, vdiff), VREF) == pytest.approx(1.0, abs=0.005)
    assert fitted_gain(vdiff, 63 - quantized(1.0, 0.0, vdiff), VREF) == pytest.approx(-1.0, abs=0.005)


def test_fitted_gain_leaves_out_clipped_codes():
    # at 1.2 times full scale the clipped tops would flatten a plain fit
    vdiff = 0.96 * np.sin(2 * np.pi * np.arange(64) * 7 / 64)
    assert fitted_gain(vdiff, quantized(1.0, 0.0, vdiff), VREF) == pytest.approx(1.0, abs=0.01)


def test_fitted_gain_rejects_short_or_bad_records():
    vdiff = np.linspace(-0.5, 0.5, 41)
    codes = quantized(1.0, 0.0, vdiff)
    with pytest.raises(ValueError):
        fitted_gain(vdiff[:5], codes[:5], VREF)
    with pytest.raises(ValueError):
        fitted_gain(np.full(20, 0.1), np.full(20, 36.0), VREF)
    with pytest.raises(ValueError):
        fitted_gain(vdiff, codes[:-1], VREF)
    bad = codes.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        fitted_gain(vdiff, bad, VREF)
