import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402


def test_antenna_counts_nets_not_pins():
    assert flow_reports.antenna((CASES / "antenna.log").read_text()) == 3


def test_route_drc_counts_each_violation():
    assert flow_reports.route_drc((CASES / "route_drc.rpt").read_text()) == 2


def test_clean_route_writes_an_empty_report():
    assert flow_reports.route_drc("") == 0


def test_worst_slack_takes_the_negative_hold():
    assert flow_reports.worst_slack((CASES / "sta.log").read_text()) == pytest.approx(-0.125)


@pytest.mark.parametrize("setup, hold", [(5.406, 0.649), (0.649, 5.406)])
def test_worst_slack_in_either_order(setup, hold):
    text = f"worst slack max {setup}\nworst slack min {hold}\n"
    assert flow_reports.worst_slack(text) == pytest.approx(0.649)
    assert flow_reports.worst_slack("\n".join(reversed(text.splitlines()))) == pytest.approx(0.649)


@pytest.mark.parametrize("reader, text", [
    (flow_reports.antenna, "[INFO ANT-0002] Found some net violations.\n"),
    (flow_reports.antenna, ""),
    (flow_reports.antenna, "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"),
    (flow_reports.route_drc, "\x00\x01 truncated report\n"),
    (flow_reports.worst_slack, "worst slack max 5.406\n"),
    (flow_reports.worst_slack, "worst slack max 5.406\nworst slack min INF\n"),
    (flow_reports.worst_slack, "worst slack max 1\nworst slack max 2\nworst slack min 3\n"),
])
def test_garbled_report_fails(reader, text):
    with pytest.raises(ReportError):
        reader(text)


def test_missing_file_fails(tmp_path, capsys):
    assert flow_reports.main(["slack", str(tmp_path / "absent.log")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert flow_reports.main(["drc", str(CASES / "route_drc.rpt")]) == 0
    assert capsys.readouterr().out.strip() == "2"
