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


def test_loud_and_quiet_phases():
    # bin 5 holds the 19th harmonic, loud at some phases
    assert tone_dbfs(sampled(64.7), (2, 5, 12)) == pytest.approx(-40.9, abs=0.1)
    assert tone_dbfs(sampled(15.0), (2, 5, 12)) == pytest.approx(-48.0, abs=0.1)
    assert tone_dbfs(sampled(0.0), (2, 5, 12)) == pytest.approx(-52.9, abs=0.1)


def test_quiet_phase_default_grid():
    phase, worst = quiet_phase()
    assert phase == 10.0
    assert worst == pytest.approx(-62.6, abs=0.1)
    assert worst == pytest.approx(tone_dbfs(sampled(phase), (2, 5, 12)), abs=1e-9)


def test_quiet_phase_finer_grid():
    phase, worst = quiet_phase(steps=3600)
    assert phase == pytest.approx(11.4)
    assert worst == pytest.approx(-65.4, abs=0.1)


def test_quiet_phase_fails_when_no_phase_meets_limit():
    with pytest.raises(ValueError):
        quiet_phase(steps=1, limit_dbfs=-53.0)
    with pytest.raises(ValueError):
        quiet_phase(limit_dbfs=-70.0)
    assert quiet_phase(steps=1)[0] == 0.0
