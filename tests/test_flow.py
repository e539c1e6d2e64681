import shutil
from pathlib import Path

import pytest

from benches.flow import DESIGN, PLATFORM, FlowError, corner_slacks, drc_count, figures, metric, worst

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_tree(folder, corners="flow_corners.rpt", route="flow_route.json", report="flow_report.json",
              count="flow_drc_count.rpt"):
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for source, target in ((corners, reports / "6_corners.rpt"), (route, logs / "5_2_route.json"),
                           (report, logs / "6_report.json"), (count, reports / "6_drc_count.rpt")):
        if source:
            shutil.copy(CASES / source, target)
    return folder


def test_worst_slack_of_each_corner_over_groups():
    slacks = corner_slacks(case("flow_corners.rpt"))
    assert slacks == {("slow", "max"): 9.6103, ("slow", "min"): 0.1932,
                      ("fast", "max"): 11.0702, ("fast", "min"): 0.1804}
    assert worst(slacks, "max") == (9.6103, "slow")
    assert worst(slacks, "min") == (0.1804, "fast")


def test_worst_slack_with_corners_and_groups_swapped():
    slacks = corner_slacks(case("flow_corners_swapped.rpt"))
    assert worst(slacks, "max") == (9.6103, "fast")
    assert worst(slacks, "min") == (0.1804, "slow")


def test_negative_slack_keeps_its_sign():
    assert worst(corner_slacks(case("flow_corners_negative.rpt")), "min") == (-0.052, "fast")


@pytest.mark.parametrize("name", ["flow_corners_truncated.rpt", "flow_corners_garbled.rpt"])
def test_broken_corner_report_fails(name):
    with pytest.raises(FlowError):
        corner_slacks(case(name))
    with pytest.raises(FlowError):
        corner_slacks("")


def test_metrics_and_drc_count():
    assert metric(case("flow_route.json"), "detailedroute__route__drc_errors", int) == 3
    assert metric(case("flow_report.json"), "finish__timing__hold__ws") == pytest.approx(0.180439)
    assert drc_count(case("flow_drc_count.rpt")) == 2
    with pytest.raises(FlowError):
        metric(case("flow_route_missing.json"), "detailedroute__route__drc_errors", int)
    with pytest.raises(FlowError):
        metric("{\"finish__timing__setup__ws\": ", "finish__timing__setup__ws")
    with pytest.raises(FlowError):
        drc_count(case("flow_drc_count_garbled.rpt"))
    with pytest.raises(FlowError):
        drc_count("")


def test_figures_of_a_run(tmp_path):
    result = figures(work_tree(tmp_path))
    assert result["violations"] == 6
    assert result["setup"] == (9.6103, "slow")
    assert result["hold"] == (0.1804, "fast")
    assert result["cells"] == 498


def test_corner_report_must_agree_with_the_flow(tmp_path):
    with pytest.raises(FlowError):
        figures(work_tree(tmp_path, corners="flow_corners_negative.rpt"))


@pytest.mark.parametrize("missing", ["corners", "route", "report", "count"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowError):
        figures(work_tree(tmp_path, **{missing: None}))
