from pathlib import Path

import numpy as np
import pytest

from benches.slicebench import BenchError, Corner
from benches.testmode import (DISCARDED, HOLD_WAIT_NS, PERIOD_NS, SCAN_CLOCKS, Plan, Timing, choose_codes,
                              count_errors, crossing, deck, dout_counts, fire_differentials, scanned_counts)
from gauge.search import CONVERSIONS, T_MAX, T_MIN
from gauge.waveform import WaveformError, read_wrdata
from scan_records import write_records

VDD = 1.8
FAILURES = (BenchError, WaveformError)
CORNER = Corner(header=Path("header.spice"), netlist=Path("cells.spice"), folder=None, vdd=VDD, vref=0.8, vcm=0.9,
                rsrc=50, rpkg=0.5, lpkg=2e-9)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    return write_records(tmp_path_factory.mktemp("scan"))


def step_table(first_zero):
    return {t: (CONVERSIONS if t < first_zero else 0) for t in range(T_MIN, T_MAX + 1)}


def record(length_ns=2000.0, step_ns=0.1):
    time = np.arange(0.0, length_ns, step_ns) * 1e-9
    return {"time": time}


def pulses(time, starts_ns, width_ns=1.0):
    level = np.zeros_like(time)
    for start in starts_ns:
        level[(time >= start * 1e-9) & (time < (start + width_ns) * 1e-9)] = VDD
    return level


# slice tables and chosen codes

def test_crossing_is_the_first_code_without_ones():
    assert crossing(step_table(3)) == 3
    assert crossing(step_table(-7)) == -7


def test_crossing_of_a_bad_table_fails():
    with pytest.raises(BenchError):
        crossing(step_table(T_MIN))
    with pytest.raises(BenchError):
        crossing(step_table(T_MAX + 1))
    table = step_table(3)
    table[10] = CONVERSIONS
    with pytest.raises(BenchError):
        crossing(table)
    table = step_table(3)
    table[0] = 32
    with pytest.raises(BenchError):
        crossing(table)
    table = step_table(3)
    del table[T_MAX]
    with pytest.raises(BenchError):
        crossing(table)


def test_codes_alternate_above_and_below_the_null():
    tables = {str(k): step_table(k - 3) for k in range(1, 7)}
    plans = choose_codes(tables)
    # slice 1: null between -3 and -2, one step above is -1; slice 2: between -2 and -1, below is -3
    assert plans["1"] == Plan(crossing=-2, t=-1, predicted=0)
    assert plans["2"] == Plan(crossing=-1, t=-3, predicted=CONVERSIONS)
    assert [plans[str(k)].predicted for k in range(1, 7)] == [0, 64, 0, 64, 0, 64]
    assert plans["1"].null == -2.5
    for k in range(1, 7):
        null = plans[str(k)].null
        assert abs(plans[str(k)].t - null) >= 1


def test_codes_off_the_line_or_missing_slices_fail():
    tables = {str(k): step_table(0) for k in range(1, 7)}
    tables["1"] = step_table(T_MAX)
    with pytest.raises(BenchError):
        choose_codes(tables)
    tables = {str(k): step_table(0) for k in range(1, 7)}
    tables["2"] = step_table(T_MIN + 1)
    with pytest.raises(BenchError):
        choose_codes(tables)
    with pytest.raises(BenchError):
        choose_codes({str(k): step_table(0) for k in range(1, 6)})


# count errors

def test_count_errors_tally():
    assert count_errors([0, 64, 0, 64, 0, 64], [0, 64, 0, 64, 0, 64]) == 0
    assert count_errors([0, 63, 0, 64, 64, 64], [0, 64, 0, 64, 0, 64]) == 2
    assert count_errors([64, 0, 64, 0, 64, 0], [0, 64, 0, 64, 0, 64]) == 6


def test_count_errors_wrong_length_fails():
    with pytest.raises(BenchError):
        count_errors([0, 64, 0, 64, 0], [0, 64, 0, 64, 0, 64])
    with pytest.raises(BenchError):
        count_errors([0, 64, 0, 64, 0, 64], [])


# scan port

def test_scanned_counts_known_answer(records):
    # lanes shifted out MSB first: 1000000, 0100101, 0000101, 0, 0010010, 0111111
    data = read_wrdata(records / "testmode_scan.dat")
    assert scanned_counts(data, VDD) == [64, 37, 5, 0, 18, 63]


@pytest.mark.parametrize("case", ["unshifted", "no_done", "truncated", "garbled"])
def test_scanned_counts_bad_record_fails(case, records):
    with pytest.raises(FAILURES):
        scanned_counts(read_wrdata(records / f"testmode_scan_{case}.dat"), VDD)


def test_scanned_counts_missing_record_or_lane_fails(tmp_path, records):
    with pytest.raises(FAILURES):
        read_wrdata(tmp_path / "testmode.dat")
    data = read_wrdata(records / "testmode_scan.dat")
    del data["lane4"]
    with pytest.raises(FAILURES):
        scanned_counts(data, VDD)


def test_scanned_counts_undecided_lane_fails(records):
    data = read_wrdata(records / "testmode_scan.dat")
    data["lane3"] = np.full_like(data["lane3"], VDD / 2)
    with pytest.raises(BenchError):
        scanned_counts(data, VDD)


# counts from dout

def dout_record(ones):
    data = record()
    time = data["time"]
    data["clk"] = pulses(time, [n * PERIOD_NS for n in range(80)], PERIOD_NS / 2)
    data["cal"] = np.where(time > 75.5e-9, VDD, 0.0)
    counted = [75.0 + (DISCARDED + 1 + n) * PERIOD_NS for n in range(CONVERSIONS)]
    for bit in range(6):
        data[f"dout{bit}"] = np.zeros_like(time)
    for slice_index, count in enumerate(ones):
        # dout stays high through the conversion before each counted edge
        data[f"dout{5 - slice_index}"] = pulses(time, [edge - 20.0 for edge in counted[:count]], 20.5)
    return data


def test_dout_counts_known_answer():
    assert dout_counts(dout_record([64, 0, 1, 63, 32, 5]), VDD) == [64, 0, 1, 63, 32, 5]


def test_dout_counts_ignore_the_discarded_conversions():
    data = dout_record([0, 0, 0, 0, 0, 0])
    data["dout5"] = pulses(data["time"], [80.0, 105.0], 15.0)
    assert dout_counts(data, VDD) == [0, 0, 0, 0, 0, 0]


def test_dout_counts_without_cal_or_enough_clocks_fail():
    data = dout_record([64] * 6)
    data["cal"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError):
        dout_counts(data, VDD)
    data = dout_record([64] * 6)
    data["clk"][data["time"] > 1000e-9] = 0.0
    with pytest.raises(BenchError):
        dout_counts(data, VDD)


# vtp - vtn at fire

def fire_record(values_mv, outside_mv=0.0):
    """FIRE k rises 0.5 ns after each falling clock edge in test mode, with vd stepping each time."""
    data = record()
    time = data["time"]
    data["cal"] = np.where((time > 75.5e-9) & (time < 1725.5e-9), VDD, 0.0)
    conversions = [87.5 + n * PERIOD_NS for n in range(DISCARDED + CONVERSIONS)]
    vd = np.full_like(time, outside_mv * 1e-3)
    for n, start in enumerate(conversions):
        inside = (time >= start * 1e-9) & (time < (start + PERIOD_NS) * 1e-9)
        vd[inside] = values_mv[n % len(values_mv)] * 1e-3
    data["vd"] = vd
    for k in range(1, 7):
        data[f"fire{k}"] = pulses(time, [start + 0.5 * k for start in conversions], 0.4)
    return data


def test_fire_differential_known_answer():
    worst = fire_differentials(fire_record([0.05, -0.12, 0.08]), VDD)
    assert worst == pytest.approx([0.12] * 6, abs=1e-9)


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3], [0.5, -0.3], [-0.3, 0.5]])
def test_fire_differential_worst_in_both_orders(values):
    assert fire_differentials(fire_record(values), VDD) == pytest.approx([0.5] * 6, abs=1e-9)


def test_fire_differential_ignores_edges_outside_test_mode():
    data = fire_record([0.1], outside_mv=40.0)
    data["fire3"] = np.maximum(data["fire3"], pulses(data["time"], [50.0, 1800.0], 0.4))
    assert fire_differentials(data, VDD) == pytest.approx([0.1] * 6, abs=1e-9)


def test_fire_differential_missing_edges_fail():
    data = fire_record([0.1])
    data["fire4"][data["time"] > 900e-9] = 0.0
    with pytest.raises(BenchError):
        fire_differentials(data, VDD)
    data = fire_record([0.1])
    data["cal"][data["time"] > 1700e-9] = VDD
    with pytest.raises(BenchError):
        fire_differentials(data, VDD)


# sequence and deck

def test_timing_waits_for_the_hold_capacitors():
    timing = Timing.of_sequence()
    assert timing.start_edge >= HOLD_WAIT_NS + 1.3
    assert timing.start_edge % PERIOD_NS == 0
    assert timing.done_edge == timing.start_edge + 66 * PERIOD_NS
    assert timing.stop > timing.done_edge + SCAN_CLOCKS * PERIOD_NS


def test_deck_steps_each_trim_pin_to_its_code():
    plans = {str(k): Plan(crossing=0, t=0, predicted=0) for k in range(1, 7)}
    plans["1"] = Plan(crossing=3, t=4, predicted=0)      # sign 0, coarse 1, fine 0
    plans["2"] = Plan(crossing=-5, t=-7, predicted=64)   # sign 1, coarse 1, fine 3
    text = deck(CORNER, plans, Path("sar_testseq.vvp"), Timing.of_sequence())
    stepped = {line.split()[0][2:] for line in text.splitlines() if line.startswith("vt") and "pwl" in line}
    assert stepped == {"1_3", "2_6", "2_3", "2_1", "2_0"}


def test_deck_bridges_have_explicit_delays_and_cal_is_buffered():
    plans = {str(k): Plan(crossing=0, t=0, predicted=0) for k in range(1, 7)}
    text = deck(CORNER, plans, Path("sar_testseq.vvp"), Timing.of_sequence())
    models = [line for line in text.splitlines() if line.startswith(".model")]
    assert len(models) == 3
    for model in models:
        if "adc_bridge" in model:
            assert "rise_delay=" in model and "fall_delay=" in model
        elif "dac_bridge" in model:
            assert "t_rise=" in model and "t_fall=" in model and "input_load=" in model
        else:
            assert "d_cosim" in model and "delay=" in model and 'simulation="ivlng"' in model
    bridge_outputs = " ".join(line.split("]")[1] for line in text.splitlines() if line.startswith("a"))
    assert " cal " not in f" {bridge_outputs.replace('[', ' ')} "
    assert "xcalbuf cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1" in text
