import pytest

from benches.ladder_ripple import (TAPS, full_code, gain_lanes, gate_phasor, load_lanes, near_side, phasors, ripple_source,
                                   steps_of, threshold_ripple, worst)
from benches.slicebench import BenchError, Corner, Lane

CORNER = Corner(header=None, netlist=None, folder=None, vdd=1.8, vref=0.8, vcm=0.9, rsrc=50, rpkg=0.5, lpkg=2e-9)
STEP = 0.0125


def taps_output(top_wave=0.3, board=1.0, skip=None):
    """Echoed records of a ladder whose window B taps ripple in proportion to their height and
    whose window A taps do not ripple at all."""
    lines = []
    for window, base in (("a", 73), ("b", 89)):
        for k in range(TAPS):
            if (window, k) == skip:
                continue
            wave = 0.0 if window == "a" else top_wave * k / (TAPS - 1)
            lines.append(f"tapdc {window} {k} {(base + k) * STEP}")
            lines.append(f"tapac {window} {k} {wave} {-wave / 2}")
    lines += [f"tapac supply 0 {board} 0", f"tapac supply 1 {top_wave} 0"]
    return "\n".join(lines) + "\n"


def test_threshold_ripple_known_answer():
    # 0.3 + 0.08 V/V on 0.3 V/V of gate ripple, 30 mVpp on the board: 3.42 mVpp
    assert threshold_ripple((0.3, 0.08), (0.3, 0.3), 0.03) == pytest.approx(3.42e-3)
    # the fine pair turned the other way subtracts
    assert threshold_ripple((0.3, 0.08), (0.3, -0.3), 0.03) == pytest.approx(1.98e-3)
    # phasors in quadrature add as magnitudes
    assert threshold_ripple((0.3, 0.4), (0.1, 0.1j), 1.0) == pytest.approx(0.05)


def test_phasors_and_full_code_gate_differential():
    dc, ac = phasors(taps_output())
    assert dc["b", 14] == pytest.approx(103 * STEP)
    assert ac["top"] == pytest.approx(0.3)
    span = dc["b", 14] - dc["b", 0]
    assert gate_phasor(dc, ac, "b", span) == pytest.approx(0.3 - 0.15j)
    assert gate_phasor(dc, ac, "b", -span) == pytest.approx(-0.3 + 0.15j)
    assert gate_phasor(dc, ac, "a", span) == 0


def test_gate_differential_must_span_the_window():
    dc, ac = phasors(taps_output())
    with pytest.raises(BenchError):
        gate_phasor(dc, ac, "b", 0.5 * (dc["b", 14] - dc["b", 0]))


@pytest.mark.parametrize("output", [taps_output(skip=("b", 3)), taps_output(board=0.0), "tapac supply 0 1.0 0\n", ""])
def test_phasors_fail_on_missing_or_dead_records(output):
    with pytest.raises(BenchError):
        phasors(output)


def test_garbled_phasor_record_fails():
    with pytest.raises(BenchError):
        phasors(taps_output().replace("tapac b 7", "tapac b 7 x", 1))


def test_worst_in_both_orders():
    assert worst({"a0": 0.2, "b1": 0.7}) == ("b1", 0.7)
    assert worst({"b1": 0.2, "a0": 0.7}) == ("a0", 0.7)
    with pytest.raises(BenchError):
        worst({})


def test_codes_and_lanes():
    assert [full_code(lane) for lane in gain_lanes(CORNER)] == [(0, 7, 7), (1, 7, 7), (0, 7, 7), (1, 7, 7)]
    assert [lane.window for lane in gain_lanes(CORNER)] == ["A", "A", "B", "B"]
    assert [lane.cm for lane in gain_lanes(CORNER)] == pytest.approx([0.9, 0.9, 1.1, 1.1])
    assert [full_code(lane) for lane in load_lanes(CORNER)][:3] == [(0, 7, 7), (1, 7, 7), (0, 7, 7)]
    assert [lane.window for lane in load_lanes(CORNER)] == ["A", "B", "B", "B", "B", "B"]
    assert steps_of((1, 7, 7)) == {"coarse": (1, 6, 7), "fine": (1, 7, 3)}
    assert near_side(Lane("a0", "A", 0.9)) == "lo"
    assert near_side(Lane("b1", "B", 1.1)) == "hi"


def test_ripple_source_needs_the_corner():
    assert ripple_source({"SIGNOFF_RIPPLE_VPP": "0.03", "SIGNOFF_RIPPLE_HZ": "3125000"}) == (0.03, 3.125e6)
    with pytest.raises(BenchError):
        ripple_source({"SIGNOFF_RIPPLE_VPP": "0.03"})
