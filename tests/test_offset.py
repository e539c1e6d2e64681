import pytest

from benches.offset import (WINDOW, check_repeat, count_table, next_window, predicted_crossing, predicted_thresholds,
                            window_at)
from benches.slicebench import BenchError, Corner, Lane
from gauge.search import search

CORNER = Corner(header=None, netlist=None, folder=None, vdd=1.8, vref=0.8, vcm=0.9, rsrc=50, rpkg=0.5, lpkg=2e-9)
LANES = [Lane("a", "A", 0.9), Lane("b", "B", 1.1)]


def window_rows(null, codes, lane="a"):
    # decisions of a noiseless slice whose null sits between t = null - 1 and t = null
    return {(f"t{t}", lane): [1.7 if t < null else -1.7, 1.8] for t in codes}


def test_thresholds_follow_each_half_of_the_line():
    line = predicted_thresholds(-7.0, -77.0, 63.0)
    assert line[0] == -7.0
    assert line[35] == pytest.approx(63.0) and line[-35] == pytest.approx(-77.0)
    assert line[5] == pytest.approx(-7.0 + 10.0) and line[-5] == pytest.approx(-7.0 - 10.0)


def test_crossing_of_a_negative_offset_is_above_zero():
    # -7 mV of offset with 2 mV a step: the threshold reaches zero at t = 3.5
    assert predicted_crossing(predicted_thresholds(-7.0, -77.0, 63.0)) == 4
    assert predicted_crossing(predicted_thresholds(7.0, -63.0, 77.0)) == -3


def test_crossing_past_the_line_end():
    assert predicted_crossing(predicted_thresholds(-90.0, -160.0, -20.0)) == 36


def test_window_stays_on_the_line():
    assert window_at(4) == [2, 3, 4, 5]
    assert window_at(-35) == [-35, -34, -33, -32]
    assert window_at(36) == [32, 33, 34, 35]
    assert len(window_at(0)) == WINDOW


def test_count_table_around_the_null():
    codes = window_at(4)
    table = count_table(CORNER, LANES[0], window_rows(4, codes), codes)
    assert table[3] == 64 and table[4] == 0
    assert table[-35] == 64 and table[35] == 0
    assert sum(table.values()) == 64 * (3 + 35 + 1)
    assert search(table).t == 3


def test_window_below_the_null_moves_up():
    codes = window_at(-10)
    assert count_table(CORNER, LANES[0], window_rows(4, codes), codes) == +1


def test_window_above_the_null_moves_down():
    codes = window_at(10)
    assert count_table(CORNER, LANES[0], window_rows(-4, codes), codes) == -1


def test_null_beyond_the_line_gives_a_table_the_search_refuses():
    codes = window_at(36)
    table = count_table(CORNER, LANES[0], window_rows(40, codes), codes)
    assert table[35] == 64
    with pytest.raises(ValueError):
        search(table)


def test_count_table_missing_or_unfinished_fails():
    codes = window_at(4)
    rows = window_rows(4, codes)
    del rows["t5", "a"]
    with pytest.raises(BenchError):
        count_table(CORNER, LANES[0], rows, codes)
    with pytest.raises(BenchError):
        count_table(CORNER, LANES[1], window_rows(4, codes), codes)
    rows = window_rows(4, codes)
    rows["t3", "a"] = [0.3, 0.2]
    with pytest.raises(BenchError):
        count_table(CORNER, LANES[0], rows, codes)
    # decided late, READY not yet up: counted as the register takes it
    rows["t3", "a"] = [1.7, 0.2]
    assert count_table(CORNER, LANES[0], rows, codes)[3] == 64


def test_repeat_may_differ_only_at_the_null():
    codes = window_at(-9)
    table = count_table(CORNER, LANES[0], window_rows(-9, codes), codes)
    chosen = {"a": search(table)}
    assert chosen["a"].t == -9 and table[-9] == 0
    same = {("repeat", "a"): [-1.7, 1.8]}
    flipped = {("repeat", "a"): [1.7, 1.8]}
    check_repeat(CORNER, LANES[:1], chosen, {"a": table}, same, {"a": 2.1})
    check_repeat(CORNER, LANES[:1], chosen, {"a": table}, flipped, {"a": 0.12})
    with pytest.raises(BenchError):
        check_repeat(CORNER, LANES[:1], chosen, {"a": table}, flipped, {"a": -0.9})
    with pytest.raises(BenchError):
        check_repeat(CORNER, LANES[:1], chosen, {"a": table}, {}, {"a": 0.1})


def test_null_between_two_windows_is_bracketed_by_the_next():
    # ones up to t = 16 and none from t = 17, at the edge of the window below
    below = window_at(15)
    assert below[-1] == 16
    assert count_table(CORNER, LANES[0], window_rows(17, below), below) == +1
    up = next_window(below, +1)
    assert up[0] == 16
    table = count_table(CORNER, LANES[0], window_rows(17, up), up)
    assert table[16] == 64 and table[17] == 0
    above = window_at(19)
    assert above[0] == 17
    assert count_table(CORNER, LANES[0], window_rows(17, above), above) == -1
    down = next_window(above, -1)
    assert down[-1] == 17
    table = count_table(CORNER, LANES[0], window_rows(17, down), down)
    assert table[16] == 64 and table[17] == 0
