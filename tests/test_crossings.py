import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import crossings  # noqa: E402

LOG = """\
trim ss_hot: range_mv=61.2, fine_step_min_mv=1.75, fine_step_max_mv=2.1, overlap_mv=5.5
slice_decision ff_cold: decision_a_ns=0.31, decision_b_ns=0.29
Not a sign-off. Schematic of sar_ladder, sar_slice; runs in build/crossings/spec
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim_range | >= 50 | 61.2 | mV | ss_hot | 61.2 | 61.2 | pass |
"""


def test_figures_keyed_by_bench_and_corner():
    found = crossings.printed_figures(LOG)
    assert found["trim", "ss_hot"][0] == ("range_mv", "61.2")
    assert found["slice_decision", "ff_cold"] == [("decision_a_ns", "0.31"), ("decision_b_ns", "0.29")]
    assert len(found) == 2


def test_row_table_keeps_header_and_rows():
    rows = crossings.row_table(TABLE)
    assert rows[0][0] == "Row" and rows[1] == ["trim_range", ">= 50", "61.2", "mV", "ss_hot", "61.2", "61.2", "pass"]


def test_document_lists_runs_that_printed_nothing():
    text = crossings.document("make crossings", "2026-12-20", ["ss_hot"], LOG, TABLE, [("convert", "ss_hot")])
    assert "``convert`` at ss_hot" in text
    assert "range_mv = 61.2" in text


def test_empty_table_fails():
    with pytest.raises(ValueError):
        crossings.row_table("no table here\n")


def test_log_without_figures_fails():
    with pytest.raises(ValueError):
        crossings.document("make crossings", "2026-12-20", ["ss_hot"], "nothing ran\n", TABLE, [])


def test_garbled_figures_line_fails():
    with pytest.raises(ValueError):
        crossings.printed_figures("trim ss_hot: =, =\n")


def test_escaped_bar_stays_inside_its_cell():
    rows = crossings.row_table("| Row | Limit |\n|---|---|\n| largest \\|code\\| | at most 1 |\n")
    assert rows[1] == ["largest \\|code\\|", "at most 1"]
