# ============================================================================
# test_flow.py  Figures of the routed controller from flow reports
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numbat_vref import flow_reports  # noqa: E402

CASES = ROOT / "tests" / "cases"


def make_run(folder, corners="flow_corners.rpt", route="flow_route.json"):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return reports, logs


# ---- known answers ----
def test_worst_of_each_corner(tmp_path):
    summary = flow_reports.summarise(*make_run(tmp_path))
    assert summary.corners == {"slow": (12.5, 0.8), "fast": (14.0, -0.05)}
    # setup is worst at slow, hold at fast
    assert summary.setup_slack_ns == 12.5
    assert summary.hold_slack_ns == -0.05


def test_worst_in_both_orders():
    lines = (CASES / "flow_corners.rpt").read_text().splitlines()
    swapped = "\n".join([lines[1], lines[0]] + lines[2:])
    for text in ((CASES / "flow_corners.rpt").read_text(), swapped):
        corners, _ = flow_reports.parse_corners(text)
        assert min(setup for setup, _ in corners.values()) == 12.5
        assert min(hold for _, hold in corners.values()) == -0.05


def test_violations_add_up(tmp_path):
    summary = flow_reports.summarise(*make_run(tmp_path))
    # 3 router DRC, 4 antenna nets, 2 slew, 0 capacitance, 1 fanout
    assert (summary.route_drc, summary.antenna) == (3, 4)
    assert (summary.slew, summary.capacitance, summary.fanout) == (2, 0, 1)
    assert summary.violations == 10


# ---- missing and garbled reports ----
def test_garbled_corner_report_fails():
    with pytest.raises(flow_reports.FlowReportError, match="not a number"):
        flow_reports.parse_corners((CASES / "flow_corners_garbled.rpt").read_text())


def test_missing_corner_fails():
    text = (CASES / "flow_corners.rpt").read_text().replace("corner fast", "corner typ")
    with pytest.raises(flow_reports.FlowReportError, match="fast"):
        flow_reports.parse_corners(text)


def test_empty_corner_report_fails():
    with pytest.raises(flow_reports.FlowReportError, match="lacks"):
        flow_reports.parse_corners("")


def test_missing_reports_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(flow_reports.FlowReportError, match="6_corners.rpt"):
        flow_reports.summarise(*make_run(tmp_path / "a", corners=None))
    with pytest.raises(flow_reports.FlowReportError, match="5_2_route.json"):
        flow_reports.summarise(*make_run(tmp_path / "b", route=None))


def test_garbled_route_metrics_fail():
    text = (CASES / "flow_route.json").read_text()
    with pytest.raises(flow_reports.FlowReportError, match="not JSON"):
        flow_reports.parse_route_metrics(text[: len(text) // 2])
    with pytest.raises(flow_reports.FlowReportError, match="lack"):
        flow_reports.parse_route_metrics(text.replace("__drc_errors\"", "__drc\""))
    with pytest.raises(flow_reports.FlowReportError, match="not a count"):
        flow_reports.parse_route_metrics(text.replace(": 3,", ": \"3\","))
