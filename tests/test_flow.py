from pathlib import Path

import pytest

from flow_report import ReportError, parse, read

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_known_answer():
    figures = read(CASES / "slow_worse.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_ns"] == pytest.approx(0.124)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_corner"] == "fast"
    assert figures["route_violations"] == 0
    assert figures["cells"] == 5123
    assert figures["core_area_um2"] == pytest.approx(61234.5)


def test_worst_in_other_order():
    # fast is listed first, and is worse for setup and better for hold
    figures = read(CASES / "fast_first.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["setup_corner"] == "fast"
    assert figures["hold_corner"] == "slow"
    assert figures["route_violations"] == 5


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        read(CASES / "no_fast.rpt")


def test_garbled_number_fails():
    with pytest.raises(ReportError, match="none"):
        read(CASES / "garbled.rpt")


def test_missing_line_fails():
    text = (CASES / "slow_worse.rpt").read_text().replace("antenna violations 0\n", "")
    with pytest.raises(ReportError, match="antenna"):
        parse(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read(tmp_path / "6_gincolt.rpt")
