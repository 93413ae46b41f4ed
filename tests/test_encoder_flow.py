# =============================================================================
# test_encoder_flow.py : tests of the flow report parsing
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import encoder_flow  # noqa: E402
from encoder_flow import ReportError  # noqa: E402

CORNERS = """\
slow   setup 0.8867
slow   hold  0.2853
fast   setup 1.0178
fast   hold  0.1215
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 61,
    "detailedroute__route__drc_errors__iter:26": 1,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__route__wirelength": 4210,
}


def write_reports(folder, corners=CORNERS, route=ROUTE):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if corners is not None:
        (reports / "6_finish_corners.rpt").write_text(corners)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    return reports, logs


# -----------------------------------------------------------------------------
# Known reports
# -----------------------------------------------------------------------------

def test_corner_report_reads_each_corner_and_check():
    slacks = encoder_flow.corner_slacks(CORNERS)
    assert slacks == {
        ("slow", "setup"): 0.8867,
        ("slow", "hold"):  0.2853,
        ("fast", "setup"): 1.0178,
        ("fast", "hold"):  0.1215,
    }


def test_route_metric_is_the_final_count_not_an_iteration():
    assert encoder_flow.route_violations(json.dumps(ROUTE)) == 3


def test_figures_from_a_run_folder(tmp_path):
    reports, logs = write_reports(tmp_path)
    assert encoder_flow.figures(reports, logs) == {
        "route_violations": 3,
        "setup_slack_ns":   0.8867,
        "hold_slack_ns":    0.1215,
    }


# -----------------------------------------------------------------------------
# Worst of two corners
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_in_either_order(order, check):
    values = {"slow": -0.25, "fast": 0.5}
    text = "".join(f"{corner} {check} {values[corner]}\n" for corner in order)
    assert encoder_flow.worst_slack(encoder_flow.corner_slacks(text), check) == -0.25

    values = {"slow": 0.5, "fast": -0.25}
    text = "".join(f"{corner} {check} {values[corner]}\n" for corner in order)
    assert encoder_flow.worst_slack(encoder_flow.corner_slacks(text), check) == -0.25


def test_setup_and_hold_stay_apart():
    text = "slow setup 2.0\nslow hold 0.5\nfast setup 3.0\nfast hold 1.0\n"
    slacks = encoder_flow.corner_slacks(text)
    assert encoder_flow.worst_slack(slacks, "setup") == 2.0
    assert encoder_flow.worst_slack(slacks, "hold") == 0.5


# -----------------------------------------------------------------------------
# Missing or garbled reports
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["corners", "route"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = write_reports(tmp_path, **{missing: None})
    with pytest.raises(ReportError):
        encoder_flow.figures(reports, logs)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 0.8867\nslow hold 0.2853\n",
    "slow setup 0.8867\nslow hold 0.2853\nfast setup 1.0178\n",
    "slow setup 0.8867\nslow hold 0.2853\nfast setup 1.0178\nfast hold nan\n",
    "slow setup 1e30\nslow hold 0.2853\nfast setup 1.0178\nfast hold 0.1215\n",
    "slow setup 0.8867\nslow hold 0.2853\nfast setup 1.0178\nfast hold\n",
    "slow setup 0.8867\nslow hold 0.2853\nfast setup 1.0178\nfast hold 0.1215 ns\n",
    "slow setup 0.8867\nslow setup 0.7\nslow hold 0.2853\nfast setup 1.0178\nfast hold 0.1215\n",
    "Error: sta-1234 unknown corner\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        slacks = encoder_flow.corner_slacks(text)
        encoder_flow.worst_slack(slacks, "setup")
        encoder_flow.worst_slack(slacks, "hold")


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"detailedroute__route__wirelength": 4210}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 0.5}),
    json.dumps([0]),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        encoder_flow.route_violations(text)
