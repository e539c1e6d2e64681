import math

import numpy as np
import pytest

from gauge.spectrum import sndr_db, spectrum_dbfs, tone_dbfs

N = 64
K = np.arange(N)


def tone(level_dbfs, index, phase=0.3, n=N, bits=6):
    amplitude = 2 ** (bits - 1) * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * index * np.arange(n) / n + phase)


def test_sine_level_and_second_tone():
    codes = 31.5 + tone(-1.0, 7) + tone(-40.0, 21, phase=1.1)
    level = spectrum_dbfs(codes)
    assert level.shape == (33,)
    assert level[7] == pytest.approx(-1.0, abs=0.05)
    assert level[21] == pytest.approx(-40.0, abs=0.05)
    assert level[20] < -200 and level[22] < -200 and level[0] < -200


def test_full_scale_is_zero_dbfs():
    codes = 31.5 + 31.5 * np.cos(2 * np.pi * 3 * K / N)
    assert spectrum_dbfs(codes)[3] == pytest.approx(20 * math.log10(31.5 / 32), abs=1e-6)


def test_nyquist_bin_is_not_doubled():
    codes = 31.5 + 4.0 * np.cos(np.pi * K)
    assert spectrum_dbfs(codes)[32] == pytest.approx(10 * math.log10(16 / 512), abs=1e-6)


def test_other_resolutions_and_lengths():
    codes = 127.5 + tone(-6.0, 5, n=128, bits=8)
    assert spectrum_dbfs(codes, bits=8)[5] == pytest.approx(-6.0, abs=0.01)
    codes = 31.5 + tone(-3.0, 4, n=63)
    level = spectrum_dbfs(codes)
    assert level.shape == (32,)
    assert level[4] == pytest.approx(-3.0, abs=0.01)


def test_sndr_with_tone_error():
    codes = 31.5 + tone(-1.0, 7) + tone(-31.0, 13, phase=2.0)
    assert sndr_db(codes, 7) == pytest.approx(30.0, abs=0.01)
    codes = 31.5 + tone(-1.0, 7) + tone(-31.0, 13) + tone(-37.0, 32, phase=math.pi / 2)
    # a cosine at Nyquist carries twice the power of a sine of the same amplitude
    error = 10 ** (-3.1) + 2 * 10 ** (-3.7)
    assert sndr_db(codes, 7) == pytest.approx(-1.0 - 10 * math.log10(error), abs=0.01)


def test_sndr_with_white_error():
    rng = np.random.default_rng(7)
    error = rng.normal(0.0, 1.0, N)
    codes = 31.5 + tone(-1.0, 7) + error

    # error power outside DC and the signal bin, by least squares in time
    basis = np.column_stack([np.ones(N), np.sin(2 * np.pi * 7 * K / N), np.cos(2 * np.pi * 7 * K / N)])
    residue = error - basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    signal = (32 * 10 ** (-1 / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / np.mean(residue ** 2))
    assert sndr_db(codes, 7) == pytest.approx(expected, abs=0.01)
    assert 20 < expected < 35


def test_sndr_of_ideal_quantizer():
    codes = np.floor(32 + tone(-1.0, 7, phase=0.2))
    assert 35.0 < sndr_db(codes, 7) < 39.0


@pytest.mark.parametrize("first, second", [(-50.0, -45.0), (-45.0, -50.0)])
def test_worst_of_several_bins(first, second):
    codes = 31.5 + tone(-1.0, 7) + tone(first, 2, phase=0.7) + tone(second, 12, phase=1.9)
    worst = max(first, second)
    assert tone_dbfs(codes, (2, 5, 12)) == pytest.approx(worst, abs=0.05)
    assert tone_dbfs(codes, (12, 5, 2)) == pytest.approx(worst, abs=0.05)
    assert tone_dbfs(codes, [5]) < -200


def test_folded_bins():
    codes = 31.5 + tone(-1.0, 7) + tone(-46.0, 5, phase=0.4) + tone(-52.0, 12, phase=0.9)
    assert tone_dbfs(codes, (7 - 2, 7 + 5)) == pytest.approx(-46.0, abs=0.05)
    assert tone_dbfs(codes, (59,)) == pytest.approx(-46.0, abs=0.05)
    assert tone_dbfs(codes, (-5,)) == pytest.approx(-46.0, abs=0.05)
    assert tone_dbfs(codes, (64 + 12,)) == pytest.approx(-52.0, abs=0.05)
    assert tone_dbfs(codes, (52,)) == pytest.approx(-52.0, abs=0.05)


@pytest.mark.parametrize(
    "codes",
    [
        [],
        [31, 32, 33, 32, 31, 30, 31],
        [31, 32, 33, float("nan"), 31, 30, 31, 32],
        [31, 32, 33, float("inf"), 31, 30, 31, 32],
        [31, 32, 33, 64, 31, 30, 31, 32],
        [31, 32, 33, -1, 31, 30, 31, 32],
        [[31, 32], [33, 32], [31, 30], [31, 32]],
    ],
)
def test_bad_record_fails(codes):
    with pytest.raises(ValueError):
        spectrum_dbfs(codes)
    with pytest.raises(ValueError):
        sndr_db(codes, 1)
    with pytest.raises(ValueError):
        tone_dbfs(codes, (2,))


def test_bad_bins_fail():
    codes = 31.5 + tone(-1.0, 7)
    for signal_bin in (0, 33, -7, 7.0):
        with pytest.raises(ValueError):
            sndr_db(codes, signal_bin)
    for bins in ((), (64,), (0, 5), (2.5,)):
        with pytest.raises(ValueError):
            tone_dbfs(codes, bins)


def test_eight_bit_codes_fail_at_six_bits():
    codes = 127.5 + tone(-1.0, 5, n=128, bits=8)
    with pytest.raises(ValueError):
        spectrum_dbfs(codes)
