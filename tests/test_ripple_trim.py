import pytest

from benches.slicebench import BenchError, Lane
from benches.trim_ripple import (ac_control, code_gain_control, code_gains, gate_phasors, rising, stepped,
                                 threshold_waves)
from tests.test_ladder_ripple import CORNER

LANES = [Lane("1", "A", 0.9), Lane("2", "B", 1.1)]
CODES = {"1": (0, 7, 7), "2": (1, 0, 2)}


def test_steps_move_towards_zero_correction_where_they_can():
    assert stepped((0, 7, 7), "coarse") == (0, 6, 7)
    assert stepped((0, 7, 7), "fine") == (0, 7, 3)
    assert stepped((1, 0, 2), "coarse") == (1, 1, 2)
    assert stepped((1, 0, 2), "fine") == (1, 0, 6)


def test_threshold_direction_of_a_step():
    assert not rising((0, 7, 7), (0, 6, 7))
    assert rising((1, 7, 7), (1, 6, 7))
    assert rising((0, 0, 2), (0, 1, 2))
    assert not rising((1, 0, 2), (1, 0, 6))


def gain_output(gains, pre_gain=-20.0, thresholds=None, drop=None):
    """Records of code_gain_control for lanes whose threshold (mV) moves by gain times the gate
    differential's move, with a pre-regeneration differential of pre_gain times the input less
    the threshold."""
    thresholds = thresholds or {"1": 1.0, "2": -0.5}
    base = {"1": (0.10, 0.05), "2": (0.0, 0.02)}
    moved = {"coarse": (-0.04, 0.0), "fine": (0.0, 0.03)}
    lines = []

    def record(tag, n, point_mv, differential):
        shift = sum(g * (d - b) for g, d, b in zip(gains[n], differential, base[n])) * 1e3
        pre = pre_gain * (point_mv - thresholds[n] - shift) * 1e-3
        if (tag, n) != drop:
            lines.append(f"pre {tag} {n} {pre}")
        gcp, gfp = 1.0 + differential[0], 1.0 + differential[1]
        lines.append(f"gate {tag} {n} {gcp} 1.0 {gfp} 1.0")

    for n in ("1", "2"):
        for tag, offset in (("lo", -2.0), ("hi", 2.0)):
            record(tag, n, thresholds[n] + offset, base[n])
        for kind in ("coarse", "fine"):
            side = 2.0 if rising(CODES[n], stepped(CODES[n], kind)) else -2.0
            record(kind, n, thresholds[n] + side, tuple(b + m for b, m in zip(base[n], moved[kind])))
    return "\n".join(lines) + "\n"


def test_code_gains_known_answer():
    gains = {"1": (0.3, 0.08), "2": (0.25, 0.1)}
    found = code_gains(gain_output(gains), LANES, CODES, {"1": 1.0, "2": -0.5})
    for n in gains:
        assert found[n] == pytest.approx(gains[n], rel=1e-6)
    # a centre 1 mV off the threshold leaves the gains
    found = code_gains(gain_output(gains), LANES, CODES, {"1": 2.0, "2": -0.5})
    assert found["1"] == pytest.approx(gains["1"], rel=1e-6)


def test_code_gains_fail_on_a_missing_record():
    with pytest.raises(BenchError):
        code_gains(gain_output({"1": (0.3, 0.08), "2": (0.25, 0.1)}, drop=("fine", "2")), LANES, CODES,
                   {"1": 1.0, "2": -0.5})


def test_control_sets_the_codes_and_reads_the_gates():
    control = "\n".join(ac_control(CORNER, LANES, 3.125e6, CODES, gates=True))
    assert "alter vt2_6 dc=1.8" in control and "alter vt1_6 dc=0.0" in control
    assert "v(xs2.gfp) - v(xs2.gfn)" in control and 'echo "gateac c 1' in control
    steps = "\n".join(code_gain_control(CORNER, LANES, CODES, {"1": 1.0, "2": -0.5}))
    # lane 2 at sign 1, coarse 0 steps to coarse 1 and its input sits 2 mV below its threshold
    assert "alter vt2_3 dc=1.8" in steps and "alter vinp2 dc=1.0987500" in steps


def test_gate_phasors_and_threshold_waves():
    output = "gateac c 1 0.1 0\ngateac f 1 0 0.05\ngateac c 2 -0.2 0.1\ngateac f 2 0 0\n"
    waves = gate_phasors(output, LANES)
    assert waves["2"] == (-0.2 + 0.1j, 0j)
    found = threshold_waves({"1": (0.3, 0.08), "2": (0.25, 0.1)}, waves)
    assert found["1"] == pytest.approx(0.03 + 0.004j)
    assert found["2"] == pytest.approx(-0.05 + 0.025j)
    with pytest.raises(BenchError):
        gate_phasors(output.replace("gateac f 2 0 0\n", ""), LANES)
    with pytest.raises(BenchError):
        gate_phasors(output.replace("gateac f 2 0 0", "gateac f 2 0 x"), LANES)
    with pytest.raises(BenchError):
        threshold_waves({"3": (0.3, 0.08)}, waves)
