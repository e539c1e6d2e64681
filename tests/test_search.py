import math
from pathlib import Path

import pytest

from gauge.search import (
    TrimSearchError,
    canonical_code,
    correction,
    read_table,
    search,
    search_all,
    trim_word,
)

CASES = Path(__file__).parent / "cases"


def step_table(null):
    # noiseless comparator: every conversion agrees
    return {t: (64 if t < null else 0) for t in range(-35, 36)}


def smooth_table(null, sigma=1.0):
    return {
        t: int(round(64 * 0.5 * (1 + math.erf((null - t) / (sigma * math.sqrt(2))))))
        for t in range(-35, 36)
    }


# code arithmetic

@pytest.mark.parametrize(
    "t, code",
    [
        (0, (0, 0, 0)),
        (1, (0, 0, 1)),
        (-1, (1, 0, 1)),
        (4, (0, 1, 0)),
        (-7, (1, 1, 3)),
        (27, (0, 6, 3)),
        (28, (0, 7, 0)),
        (31, (0, 7, 3)),
        (-31, (1, 7, 3)),
        (34, (0, 7, 6)),
        (-34, (1, 7, 6)),
        (35, (0, 7, 7)),
        (-35, (1, 7, 7)),
    ],
)
def test_canonical_code(t, code):
    assert canonical_code(t) == code
    assert correction(*code) == t


def test_every_correction_has_one_code():
    codes = [canonical_code(t) for t in range(-35, 36)]
    assert len(set(codes)) == 71
    assert [correction(*code) for code in codes] == list(range(-35, 36))


@pytest.mark.parametrize("t", [36, -36, 100])
def test_canonical_code_out_of_range(t):
    with pytest.raises(ValueError):
        canonical_code(t)


def test_correction_weights():
    assert correction(0, 1, 0) == 4
    assert correction(0, 0, 1) == 1
    assert correction(1, 2, 3) == -11
    assert correction(0, 7, 7) == 35


def test_trim_word_bit_order():
    assert trim_word(1, 0, 0) == 0b1000000
    assert trim_word(0, 1, 0) == 0b0001000
    assert trim_word(0, 0, 1) == 0b0000001
    assert trim_word(0, 2, 5) == 21
    assert trim_word(1, 7, 6) == 126


def test_trim_word_rejects_bad_fields():
    with pytest.raises(ValueError):
        trim_word(2, 0, 0)
    with pytest.raises(ValueError):
        trim_word(0, 8, 0)
    with pytest.raises(ValueError):
        trim_word(0, 0, -1)


# nulls in each sign

@pytest.mark.parametrize(
    "null, t, code, count",
    [
        (5.2, 5, (0, 1, 1), 37),
        (-17.6, -18, (1, 4, 2), 42),
        (12.7, 13, (0, 3, 1), 24),
        (-0.4, 0, (0, 0, 0), 22),
        (31.0, 31, (0, 7, 3), 32),
        (-31.0, -31, (1, 7, 3), 32),
        (34.2, 34, (0, 7, 6), 37),
        (-34.2, -34, (1, 7, 6), 27),
    ],
)
def test_known_null(null, t, code, count):
    result = search(smooth_table(null))
    assert result.t == t
    assert (result.sign, result.coarse, result.fine) == code
    assert result.count == count


@pytest.mark.parametrize("null, t", [(31.3, 31), (-31.3, -31), (34.3, 34), (-34.3, -34)])
def test_noiseless_null_near_end(null, t):
    assert search(step_table(null)).t == t


@pytest.mark.parametrize("null", [36.0, -36.0])
def test_null_out_of_reach_fails(null):
    with pytest.raises(TrimSearchError):
        search(smooth_table(null))
    with pytest.raises(TrimSearchError):
        search(step_table(null))


def test_half_step_null_between_codes():
    # counts only 0 and 64: a tie, settled toward the smaller correction
    result = search(step_table(3.5))
    assert (result.t, result.sign, result.coarse, result.fine, result.count) == (3, 0, 0, 3, 64)
    result = search(step_table(-3.5))
    assert (result.t, result.sign, result.coarse, result.fine, result.count) == (-3, 1, 0, 3, 0)


def test_tie_goes_to_smaller_correction_in_each_sign():
    table = step_table(5.5)
    table.update({5: 40, 6: 24})
    assert search(table).t == 5
    table = step_table(-5.5)
    table.update({-6: 40, -5: 24})
    assert search(table).t == -5


def test_nearer_count_wins():
    table = step_table(5.5)
    table.update({5: 45, 6: 24})
    assert search(table).t == 6
    table.update({5: 38, 6: 24})
    assert search(table).t == 5


# several comparators

def test_unequal_offsets_in_both_orders():
    first, second, third = smooth_table(5.2), smooth_table(-17.6), smooth_table(12.7)
    assert [r.t for r in search_all([first, second, third])] == [5, -18, 13]
    assert [r.t for r in search_all([third, second, first])] == [13, -18, 5]
    assert [r.t for r in search_all([second, first])] == [-18, 5]


def test_one_bad_lane_fails_all():
    with pytest.raises(TrimSearchError, match="comparator 2"):
        search_all([smooth_table(5.2), smooth_table(36.0), smooth_table(-3.0)])
    with pytest.raises(TrimSearchError):
        search_all([])


# tables from the tester

def test_noisy_table_from_file():
    tables = read_table(CASES / "trim_counts_noisy.txt")
    assert len(tables) == 3
    assert tables[0][8] == 29 and tables[1][-13] == 36 and tables[2][-35] == 64
    results = search_all(tables)
    assert [(r.t, r.count) for r in results] == [(7, 27), (-12, 30), (21, 40)]
    assert [r.word for r in results] == [0b0001011, 0b1011000, 0b0101001]


def test_truncated_file_fails():
    with pytest.raises(TrimSearchError):
        read_table(CASES / "trim_counts_truncated.txt")


def test_truncated_table_fails():
    table = smooth_table(5.2)
    del table[35]
    with pytest.raises(TrimSearchError):
        search(table)
    table = smooth_table(5.2)
    del table[0]
    with pytest.raises(TrimSearchError):
        search(table)


@pytest.mark.parametrize("name", ["trim_counts_short_row.txt", "trim_counts_bad_value.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(TrimSearchError):
        read_table(CASES / name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_table(CASES / "no_such_table.txt")


@pytest.mark.parametrize("bad", [65, -1, 31.5, "32", None, True])
def test_bad_count_fails(bad):
    table = smooth_table(5.2)
    table[10] = bad
    with pytest.raises(TrimSearchError):
        search(table)


def test_not_a_table_fails():
    with pytest.raises(TrimSearchError):
        search([64] * 71)
