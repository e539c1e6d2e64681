import pytest

from benches.offset import (WINDOW, add_decisions, bisected, check_repeat, count_table, next_window, predicted_crossing,
                            predicted_thresholds, window_at)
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
    assert window_at(4) == [3, 4]
    assert window_at(-35) == [-35, -34]
    assert window_at(36) == [34, 35]
    assert len(window_at(0)) == WINDOW


def decide(null, codes, lane="a", decided=None):
    decided = {} if decided is None else decided
    add_decisions(CORNER, LANES[0] if lane == "a" else LANES[1], window_rows(null, codes, lane), codes, decided)
    return decided


def test_count_table_around_the_null():
    table = count_table(decide(4, window_at(4)))
    assert table[3] == 64 and table[4] == 0
    assert table[-35] == 64 and table[35] == 0
    assert sum(table.values()) == 64 * (3 + 35 + 1)
    assert search(table).t == 3


def test_window_below_the_null_moves_up():
    assert count_table(decide(4, window_at(-10))) == +1


def test_window_above_the_null_moves_down():
    assert count_table(decide(-4, window_at(10))) == -1


def test_null_beyond_the_line_gives_a_table_the_search_refuses():
    table = count_table(decide(40, window_at(36)))
    assert table[35] == 64
    with pytest.raises(ValueError):
        search(table)


def test_count_table_missing_or_unfinished_fails():
    codes = window_at(4)
    rows = window_rows(4, codes)
    del rows["t4", "a"]
    with pytest.raises(BenchError):
        add_decisions(CORNER, LANES[0], rows, codes, {})
    with pytest.raises(BenchError):
        add_decisions(CORNER, LANES[1], window_rows(4, codes), codes, {})
    rows = window_rows(4, codes)
    rows["t3", "a"] = [0.3, 0.2]
    with pytest.raises(BenchError):
        add_decisions(CORNER, LANES[0], rows, codes, {})
    rows["t3", "a"] = [float("nan"), 1.8]
    with pytest.raises(BenchError):
        add_decisions(CORNER, LANES[0], rows, codes, {})
    # decided late, READY not yet up: counted as the register takes it
    rows["t3", "a"] = [1.7, 0.2]
    decided = {}
    add_decisions(CORNER, LANES[0], rows, codes, decided)
    assert count_table(decided)[3] == 64


def test_decided_codes_with_a_gap_fail():
    with pytest.raises(BenchError):
        count_table({3: 64, 5: 0})


def test_repeat_may_differ_only_at_the_null():
    table = count_table(decide(-9, window_at(-9)))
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


def test_walk_up_to_a_null_past_the_window():
    # ones up to t = 16 and none from t = 17, predicted at t = 12
    decided = decide(17, window_at(12))
    assert sorted(decided) == [11, 12] and count_table(decided) == +1
    codes = next_window(decided, +1)
    assert codes == [13, 14]
    walks = 1
    while not isinstance(count_table(decided), dict):
        decide(17, next_window(decided, +1), decided=decided)
        walks += 1
    assert walks == 4 and sorted(decided) == list(range(11, 19))
    table = count_table(decided)
    assert table[16] == 64 and table[17] == 0
    assert search(table).t == 16


def test_walk_down_to_a_null_below_the_window():
    decided = decide(-20, window_at(-16))
    assert count_table(decided) == -1
    codes = next_window(decided, -1)
    assert codes == [-19, -18]
    decide(-20, codes, decided=decided)
    assert count_table(decided) == -1
    assert next_window(decided, -1) == [-21, -20]
    decide(-20, next_window(decided, -1), decided=decided)
    table = count_table(decided)
    assert table[-21] == 64 and table[-20] == 0


def test_walk_stops_at_the_line_ends():
    assert next_window({-34: 0, -33: 0}, -1) == [-35]
    assert next_window({33: 64, 34: 64}, +1) == [35]


def test_bisection_ends_other_than_zero_are_limits():
    output = "bisection residual a -0.0000390625 0.0\nbisection residual b 0.0025 0.00257\n"
    found = bisected(output, LANES, "residual", {"a": -0.005, "b": 0.0}, {"a": 0.0, "b": 0.005})
    assert found["a"] == pytest.approx(-0.01953125)
    assert found["b"] == pytest.approx(2.535)
    with pytest.raises(BenchError):
        bisected("bisection residual a -0.005 -0.00492\nbisection residual b 0.0025 0.00257\n", LANES,
                 "residual", {"a": -0.005, "b": 0.0}, {"a": 0.0, "b": 0.005})
    with pytest.raises(BenchError):
        bisected("bisection residual a -0.0001 0.0\n", LANES, "residual", -0.005, 0.005)
    with pytest.raises(BenchError):
        bisected("bisection untrimmed a 0.09985 0.1\nbisection untrimmed b 0.0 0.0002\n", LANES, "untrimmed",
                 -0.1, 0.1)
