import pytest

from benches.draws import differing_draws, pair_draws, pair_probe
from benches.slicebench import BenchError, Lane

LANES = [Lane("1", "A", 0.9), Lane("2", "B", 1.1)]


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sar_slice VTP VTN VSS\n"
                    "X3 xn VTN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                    "X4 tail VTN xn VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                    "X11 tail VTP xp VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                    "X12 xp VTP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"
                    ".ends sar_slice\n")
    return path


def test_probe_sums_each_side_on_the_given_path(tmp_path):
    lines = pair_probe(netlist(tmp_path), LANES, prefix="xc.")
    assert lines[0] == ("let drawnp = @m.xc.xs1.x11.msky130_fd_pr__nfet_01v8_lvt[delvto] + "
                        "@m.xc.xs1.x12.msky130_fd_pr__nfet_01v8_lvt[delvto]")
    assert lines[1].startswith("let drawnn = @m.xc.xs1.x3.")
    assert lines[5] == 'echo "pair draw 2 $&drawnp $&drawnn"'
    assert pair_probe(netlist(tmp_path), LANES)[3].startswith("let drawnp = @m.xs2.x11.")


def test_pair_draws_read_and_compare():
    first = pair_draws("pair draw 1 -6.99e-03 -1.547e-02\npair draw 2 1.4447e-02 -1.5417e-02\n", LANES)
    assert first == {"1": (-6.99e-3, -1.547e-2), "2": (1.4447e-2, -1.5417e-2)}
    assert differing_draws(first, dict(first)) == []
    # p and n swapped on lane 2, then lane 1 a microvolt off
    assert differing_draws(first, {**first, "2": (-1.5417e-2, 1.4447e-2)}) == ["2"]
    assert differing_draws({**first, "1": (-6.991e-3, -1.547e-2)}, first) == ["1"]


def test_missing_or_garbled_draws_fail():
    with pytest.raises(BenchError):
        pair_draws("pair draw 1 0.001 0.002\n", LANES)
    with pytest.raises(BenchError):
        pair_draws("pair draw 1 0.001 0.002\npair draw 2 0.001 x\n", LANES)
    with pytest.raises(BenchError):
        differing_draws({"1": (0.0, 0.0)}, {"1": (0.0, 0.0), "2": (0.0, 0.0)})
    with pytest.raises(BenchError):
        differing_draws({"1": (0.0,)}, {"1": (0.0,)})
