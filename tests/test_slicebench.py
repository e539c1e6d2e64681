import pytest

from benches.slicebench import BenchError, Corner, Lane, bit_of, code_bits, neighbour_includes, records, threshold
from benches.trim import figures, fit, table_codes

CORNER = Corner(header=None, netlist=None, folder=None, vdd=1.8, vref=0.8, vcm=0.9, rsrc=50, rpkg=0.5, lpkg=2e-9)
LANES = [Lane("a", "A", 0.9), Lane("b", "B", 1.1)]


def linear_table(step_a, step_b, offset=0.0):
    table = {}
    for code in table_codes():
        sign, coarse, fine = code
        t = (4 * coarse + fine) * (1 if sign == 0 else -1)
        table["a", code] = offset + step_a * t
        table["b", code] = offset + step_b * t
    table["a", (0, 0, 0)] = table["b", (0, 0, 0)] = offset
    return table


def test_code_bits_msb_first():
    assert code_bits(1, 5, 3) == [1, 1, 0, 1, 0, 1, 1]
    assert code_bits(0, 0, 7) == [0, 0, 0, 0, 1, 1, 1]


def test_threshold_known_crossing():
    # differential -20 mV at 10 mV input and +20 mV at 14 mV crosses at 12 mV
    assert threshold([-0.020], [0.020], 10.0, 14.0) == pytest.approx(12.0)
    assert threshold([0.030], [-0.010], -4.0, 4.0) == pytest.approx(2.0)


def test_threshold_missing_point_fails():
    with pytest.raises(BenchError):
        threshold([1e9], [0.01], 0.0, 1.0)
    with pytest.raises(BenchError):
        threshold([0.01], [0.01], 0.0, 1.0)


def test_fit_recovers_line():
    scale, shift = fit([-80.0, 0.0, 80.0], [-75.5, 0.5, 76.5])
    assert scale == pytest.approx(0.95)
    assert shift == pytest.approx(0.5)
    with pytest.raises(BenchError):
        fit([5.0, 5.0, 5.0], [1.0, 2.0, 3.0])


def test_figures_of_a_linear_table():
    reach, step_min, step_max, overlap = figures(linear_table(2.0, 2.5), LANES)
    assert reach == pytest.approx(70.0)
    assert step_min == pytest.approx(2.0)
    assert step_max == pytest.approx(2.5)
    # (c, 7) sits three fine steps beyond (c+1, 0)
    assert overlap == pytest.approx(6.0)


def test_figures_worst_in_both_orders():
    first = figures(linear_table(2.0, 2.5), LANES)
    second = figures(linear_table(2.5, 2.0), LANES)
    assert first == pytest.approx(second)


def test_reversed_step_is_negative():
    table = linear_table(2.0, 2.0)
    table["b", (1, 0, 4)] = table["b", (1, 0, 5)] - 0.5
    _, step_min, _, _ = figures(table, LANES)
    assert step_min == pytest.approx(-0.5)


def test_gap_is_negative_overlap():
    table = linear_table(2.0, 2.0)
    table["a", (0, 3, 0)] = table["a", (0, 2, 7)] + 1.0
    _, _, _, overlap = figures(table, LANES)
    assert overlap == pytest.approx(-1.0)


def test_records_reject_garbled_rows():
    rows = records("decision t3 a 1.7 1.8\nnoise\n", "decision")
    assert rows == {("t3", "a"): [1.7, 1.8]}
    with pytest.raises(BenchError):
        records("decision t3 a 1.7 nan?\n", "decision")


def test_unfinished_decision_fails():
    assert bit_of([1.7, 1.8], CORNER, "x") == 1
    assert bit_of([-1.7, 1.8], CORNER, "x") == 0
    # a late decision near the null: SWP and SWN apart, READY still on its way up
    assert bit_of([1.7, 0.1], CORNER, "x") == 1
    assert bit_of([-1.7, 0.1], CORNER, "x") == 0
    with pytest.raises(BenchError):
        bit_of([0.2, 1.8], CORNER, "x")
    with pytest.raises(BenchError):
        bit_of([-0.2, 0.1], CORNER, "x")


def test_ladder_schematics_only_where_the_netlist_lacks_them(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_slice a b\n.ends\n.SUBCKT sar_ladder x\n.ends\n")
    lines = neighbour_includes(netlist).splitlines()
    assert len(lines) == 1 and lines[0].endswith("cells/sar_ladref.sp")
    netlist.write_text(".subckt sar_ladder x\n.ends\n.subckt sar_ladref y\n.ends\n")
    assert neighbour_includes(netlist) == ""


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        neighbour_includes(tmp_path / "none.spice")
