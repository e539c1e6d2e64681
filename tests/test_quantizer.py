import numpy as np
import pytest

from gauge.quantizer import ideal_code, quiet_phase
from gauge.spectrum import tone_dbfs


@pytest.mark.parametrize(
    "vdiff, code",
    [
        (0.0, 32),
        (-0.0001, 31),
        (-0.8, 0),
        (-0.7999, 0),
        (-0.775, 1),
        (0.8, 63),
        (0.7999, 63),
        (0.775, 63),
        (0.7749, 62),
        (0.025, 33),
        (0.0249, 32),
        (-0.025, 31),
        (-0.0251, 30),
        (1.5, 63),
        (-1.5, 0),
    ],
)
def test_code_edges(vdiff, code):
    assert ideal_code(vdiff) == code


def test_arrays_and_other_references():
    codes = ideal_code(np.array([-0.8, -0.0001, 0.0, 0.0125, 0.8]))
    assert codes.tolist() == [0, 31, 32, 32, 63]
    assert ideal_code(0.5, vref=1.0) == 48
    assert ideal_code(0.0, bits=8) == 128
    assert ideal_code(-0.00001, bits=8) == 127
    assert isinstance(ideal_code(0.1), int)


@pytest.mark.parametrize("bad", [float("nan"), [0.1, float("inf")]])
def test_non_finite_input_fails(bad):
    with pytest.raises(ValueError):
        ideal_code(bad)


def sampled(phase_deg):
    amplitude = 0.8 * 10 ** (-1 / 20)
    k = np.arange(64)
    return ideal_code(amplitude * np.sin(2 * np.pi * 7 * k / 64 + np.radians(phase_deg)))


def loudest_dbfs(codes, bins):
    # direct DFT, a full-scale sine being 32 codes in amplitude
    codes = np.asarray(codes, dtype=float)
    n = codes.size
    centred = codes - codes.mean()
    levels = []
    for k in bins:
        term = np.sum(centred * np.exp(-2j * np.pi * k * np.arange(n) / n))
        levels.append(20 * np.log10(2 * abs(term) / n / 32))
    return max(levels)


def test_tone_level_of_a_pure_tone():
    # 16 codes of amplitude is half of full scale, -6.02 dBFS
    codes = 32 + 16 * np.cos(2 * np.pi * 5 * np.arange(64) / 64)
    assert tone_dbfs(codes, (5,)) == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert tone_dbfs(codes, (2, 5, 12)) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("phase", [64.7, 15.0, 0.0, 10.0])
def test_loud_and_quiet_phases(phase):
    # bin 5 holds the 19th harmonic, loud at some phases
    codes = sampled(phase)
    assert tone_dbfs(codes, (2, 5, 12)) == pytest.approx(loudest_dbfs(codes, (2, 5, 12)), abs=1e-9)


def test_quiet_phase_default_grid():
    levels = [loudest_dbfs(sampled(step), (2, 5, 12)) for step in range(360)]
    # neighbouring phases can quantize to the same codes, and the first of a tie is kept
    best = int(np.flatnonzero(np.array(levels) <= min(levels) + 1e-9)[0])
    phase, worst = quiet_phase()
    assert phase == float(best)
    assert worst == pytest.approx(levels[best], abs=1e-9)
    assert worst < -52.0


def test_quiet_phase_picks_the_lowest_in_either_order(monkeypatch):
    import gauge.quantizer as quantizer

    for order in ([-50.0, -60.0, -55.0], [-55.0, -60.0, -50.0], [-60.0, -50.0, -55.0]):
        levels = iter(order)
        monkeypatch.setattr(quantizer, "tone_dbfs", lambda *args, levels=levels: next(levels))
        phase, worst = quantizer.quiet_phase(steps=3, limit_dbfs=-52.0)
        assert worst == -60.0
        assert phase == 120.0 * order.index(-60.0)


def test_quiet_phase_fails_when_no_phase_meets_limit():
    with pytest.raises(ValueError):
        quiet_phase(steps=1, limit_dbfs=-53.0)
    with pytest.raises(ValueError):
        quiet_phase(limit_dbfs=-70.0)
    assert quiet_phase(steps=1)[0] == 0.0
