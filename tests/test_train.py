import math

import numpy as np
import pytest

from benches.slice_hold import decay_time, tap_of
from benches.slicebench import BenchError, Lane, records, threshold
from benches.train import (CONVERSIONS, EDGE_NS, GATES, centred, conversion_start, differentials, drift, full_code,
                           gain, last_decision, memory, trim_gain, worst)
from gauge.waveform import WaveformError

VDD = 1.8
PRE_GAIN = -3.2
LANE = Lane("1", "A", 0.9)
DC_GATES = [0.911, 1.104, 0.911, 1.104]


def pre(input_mv, threshold_mv):
    return [PRE_GAIN * (input_mv - threshold_mv) * 1e-3]


def test_threshold_and_gain_from_two_points():
    low, high = pre(78.0, 80.0), pre(82.0, 80.0)
    assert threshold(low, high, 78.0, 82.0) == pytest.approx(80.0)
    assert gain(low, high, 0.078, 0.082) == pytest.approx(PRE_GAIN)
    assert threshold(pre(-84.0, -81.5), pre(-80.0, -81.5), -84.0, -80.0) == pytest.approx(-81.5)


def test_gain_rejects_missing_and_flat_points():
    with pytest.raises(BenchError):
        gain([1e9], [0.01], 0.0, 0.001)
    with pytest.raises(BenchError):
        gain([0.01], [0.01], 0.0, 0.001)
    with pytest.raises(BenchError):
        gain([0.01], [0.02], 0.001, 0.001)


def test_centred_pass_reads_every_slice():
    output = "pre lo 1 0.0064\npre hi 1 -0.0064\n"
    (value, slope), = centred(output, [LANE], {"1": 80.0}, 2.0).values()
    assert value == pytest.approx(80.0)
    assert slope == pytest.approx(PRE_GAIN)


@pytest.mark.parametrize("output", ["pre lo 1 0.0064\n", "pre lo 1 0.0064\npre hi 2 -0.0064\n", ""])
def test_centred_pass_missing_record_fails(output):
    with pytest.raises(BenchError):
        centred(output, [LANE], {"1": 80.0}, 2.0)


def test_garbled_record_fails():
    with pytest.raises(BenchError):
        records("pre lo 1 0.0064x\n", "pre")


def test_trim_gain_known_answer():
    # 0.28 V/V over a coarse step that moves the differential by -27.6 mV is -7.728 mV of threshold
    shift = 0.28 * -0.0276
    step_pre = 0.001 - PRE_GAIN * shift
    assert trim_gain(0.001, step_pre, 0.193, 0.193 - 0.0276, PRE_GAIN) == pytest.approx(0.28)
    assert trim_gain(0.001, step_pre, 0.193 - 0.0276, 0.193, PRE_GAIN) == pytest.approx(-0.28)


def test_trim_gain_without_a_move_fails():
    with pytest.raises(BenchError):
        trim_gain(0.001, 0.002, 0.193, 0.193, PRE_GAIN)
    with pytest.raises(BenchError):
        trim_gain(1e9, 0.002, 0.193, 0.165, PRE_GAIN)


def test_differentials_order():
    assert differentials([1.0, 0.8, 0.95, 0.9]) == pytest.approx((0.2, 0.05))
    with pytest.raises(BenchError):
        differentials([1.0, 0.8, 0.95])


def test_drift_referral_known_answer():
    gains = (0.28, 0.07)
    assert drift(gains, DC_GATES, DC_GATES) == pytest.approx(0.0)
    assert drift(gains, DC_GATES, [0.912, 1.104, 0.911, 1.104]) == pytest.approx(0.28e-3)
    assert drift(gains, DC_GATES, [0.911, 1.105, 0.911, 1.104]) == pytest.approx(-0.28e-3)
    assert drift(gains, DC_GATES, [0.911, 1.104, 0.913, 1.104]) == pytest.approx(0.14e-3)
    assert drift(gains, DC_GATES, [0.912, 1.104, 0.913, 1.104]) == pytest.approx(0.42e-3)


def test_memory_known_answer_and_sign():
    assert memory(0.00632, 0.006, PRE_GAIN) == pytest.approx(0.1e-3)
    assert memory(0.006, 0.00632, PRE_GAIN) == pytest.approx(-0.1e-3)
    with pytest.raises(BenchError):
        memory(0.006, 0.006, 0.0)


def test_worst_in_both_orders():
    assert worst({"1": 0.1, "2": -0.25}) == ("2", -0.25)
    assert worst({"2": -0.25, "1": 0.1}) == ("2", -0.25)
    assert worst({"1": -0.25, "2": 0.1}) == ("1", -0.25)
    assert worst({"2": 0.1, "1": -0.25}) == ("1", -0.25)
    with pytest.raises(BenchError):
        worst({})


def test_full_codes_alternate_in_sign():
    signs = [full_code(Lane(str(k), "B", 1.1))[0] for k in range(1, 7)]
    assert signs == [0, 1, 0, 1, 0, 1]


def train_record(previous=1, fire=True):
    """Two conversions of slice 1: the trim gates step at the last FIRE edge, the regeneration
    nodes fall from VDD from that edge on, and SWP and SWN hold the decision before."""
    time = np.linspace(conversion_start(CONVERSIONS - 2) - 1e-9, conversion_start(CONVERSIONS - 1) + 4e-9, 40001)
    last = conversion_start(CONVERSIONS - 1) + 0.2e-9
    data = {"time": time}
    ramp = np.clip((time - (last - 0.15e-9)) / 0.3e-9, 0, 1) * VDD
    data["fire1"] = ramp if fire else np.zeros_like(time)
    for index, gate in enumerate(GATES):
        data[f"{gate}1"] = DC_GATES[index] + np.where(time > last + 0.1e-9, 0.01, 0.0) + 1e-3 * index * (time > last - 1e-9)
    fall = np.clip(time - last, 0, None) / 1e-9 * 0.6
    data["op1"] = VDD - fall * 1.1
    data["on1"] = VDD - fall * 0.9
    early = (time > conversion_start(CONVERSIONS - 2)) & (time < conversion_start(CONVERSIONS - 2) + 12.5e-9)
    data["swp1"] = np.where(early, VDD if previous else 0.0, 0.0)
    data["swn1"] = np.where(early, 0.0 if previous else VDD, 0.0)
    return data, last


def test_last_decision_known_answer():
    data, last = train_record(previous=1)
    gates, pre_value, previous = last_decision(data, LANE, VDD)
    assert gates == pytest.approx([DC_GATES[k] + 1e-3 * k for k in range(4)], abs=1e-6)
    # the mean falls 0.6 V/ns, so 0.3 V below VDD comes 0.5 ns after FIRE, where op - on is -0.06 V
    assert pre_value == pytest.approx(-0.06, rel=1e-3)
    assert previous == 1
    assert last_decision(train_record(previous=0)[0], LANE, VDD)[2] == 0


def test_last_decision_without_fire_fails():
    data, _ = train_record(fire=False)
    with pytest.raises(BenchError):
        last_decision(data, LANE, VDD)


def test_last_decision_without_previous_decision_fails():
    data, _ = train_record()
    data["swn1"] = data["swp1"]
    with pytest.raises(BenchError):
        last_decision(data, LANE, VDD)


def test_last_decision_missing_column_fails():
    data, _ = train_record()
    del data["op1"]
    with pytest.raises(WaveformError):
        last_decision(data, LANE, VDD)


def kicked(tau, kick=2e-9, height=0.025, settle=None):
    time = np.linspace(0, 100e-9, 20001)
    value = 1.0 + np.where(time >= kick, height * np.exp(-(time - kick) / tau), 0.0)
    if settle is not None:
        value = value + settle * (time >= kick)
    return time, value


@pytest.mark.parametrize("tau", [1e-9, 3e-9, 6e-9])
def test_decay_time_known_answer(tau):
    assert decay_time(*kicked(tau), 2e-9) == pytest.approx(tau, rel=0.01)
    assert decay_time(*kicked(tau, height=-0.025), 2e-9) == pytest.approx(tau, rel=0.01)


def test_decay_time_unsettled_or_still_fails():
    with pytest.raises(BenchError):
        decay_time(*kicked(3e-9, settle=0.01), 2e-9)
    with pytest.raises(BenchError):
        decay_time(*kicked(3e-9, height=0.0), 2e-9)
    with pytest.raises(BenchError):
        decay_time(*kicked(60e-9), 2e-9)


def test_tap_of_full_and_centre_codes():
    assert [tap_of((0, 7, 7), gate) for gate in GATES] == [0, 14, 0, 14]
    assert [tap_of((1, 7, 7), gate) for gate in GATES] == [14, 0, 14, 0]
    assert [tap_of((0, 3, 5), gate) for gate in GATES] == [4, 10, 2, 12]
    assert {tap_of((1, 0, 0), gate) for gate in GATES} == {7}
