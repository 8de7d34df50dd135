import re
from pathlib import Path

import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.__main__ import main
from jalousie_meas.flow_report import drc_markers, measure, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"

# flow_route.json is cut down from the route metrics of make flow, with
# nonzero counts put in
ROUTE = CASES / "flow_route.json"
DRC = CASES / "flow_drc.lyrdb"

# flow_slow.rpt holds a hold path (slack 0.5222) and then a setup path (22.8633)
REPORT = (CASES / "flow_slow.rpt").read_text()
HOLD, SETUP = re.split(r"^(?=Startpoint: )", REPORT, flags=re.M)[1:]


def with_slack(block, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return re.sub(r"-?\d+\.\d+ +slack \(\w+\)", f"{slack:.4f}   slack ({verdict})", block)


def report(tmp_path, *blocks):
    path = tmp_path / "corner.rpt"
    path.write_text("".join(blocks))
    return path


def test_known_report(tmp_path):
    assert worst_slack(CASES / "flow_slow.rpt") == pytest.approx(0.5222)
    assert worst_slack(report(tmp_path, SETUP, HOLD)) == pytest.approx(0.5222)


def test_known_violations():
    assert route_violations(ROUTE) == 3 + 1
    assert drc_markers(DRC) == 2


def test_clean_drc_report(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(re.sub(r"<items>.*</items>", "<items>\n </items>", DRC.read_text(), flags=re.S))
    assert drc_markers(clean) == 0


@pytest.mark.parametrize("first, second", [(3.25, 1.5), (1.5, 3.25)])
def test_worst_of_two_setup_paths(tmp_path, first, second):
    blocks = (with_slack(SETUP, first), with_slack(SETUP, second), with_slack(HOLD, 7.0))
    assert worst_slack(report(tmp_path, *blocks)) == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.42, 0.17), (0.17, 0.42)])
def test_worst_of_two_hold_paths(tmp_path, first, second):
    blocks = (with_slack(HOLD, first), with_slack(SETUP, 9.0), with_slack(HOLD, second))
    assert worst_slack(report(tmp_path, *blocks)) == pytest.approx(0.17)


def test_setup_or_hold_worst(tmp_path):
    assert worst_slack(report(tmp_path, with_slack(SETUP, 0.08), HOLD)) == pytest.approx(0.08)
    assert worst_slack(report(tmp_path, with_slack(HOLD, -0.31), SETUP)) == pytest.approx(-0.31)


def test_corners_kept_apart(tmp_path):
    slow = report(tmp_path, with_slack(HOLD, 0.6), with_slack(SETUP, 2.0))
    fast = tmp_path / "fast.rpt"
    fast.write_text(with_slack(HOLD, 0.12) + with_slack(SETUP, 4.0))
    figures = measure(ROUTE, DRC, slow, fast)
    assert figures == {"violations": 6, "slack_slow_ns": pytest.approx(0.6),
                       "slack_fast_ns": pytest.approx(0.12)}


def test_command_line(capsys):
    assert main(["flow", "--route", str(ROUTE), "--drc", str(DRC),
                 "--slow", str(CASES / "flow_slow.rpt"), "--fast", str(CASES / "flow_slow.rpt")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "slack_slow_ns = 0.5222", "slack_fast_ns = 0.5222"]


@pytest.mark.parametrize("blocks, message", [
    ((), "no timing path"),
    (("No paths found.\n",), "no timing path"),
    ((SETUP,), "no hold path"),
    ((HOLD, HOLD), "no setup path"),
    ((HOLD, SETUP.replace("22.8633   slack (MET)", "slack (MET)")), "no single path type and slack"),
    ((HOLD, SETUP.replace("Path Type: max", "Path Type: ")), "no single path type and slack"),
    ((HOLD, SETUP.replace("22.8633   slack (MET)", "INF   slack (MET)")), "no single path type and slack"),
    ((HOLD, SETUP.replace("(MET)", "(VIOLATED)")), "marked VIOLATED"),
])
def test_garbled_report(tmp_path, blocks, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        worst_slack(report(tmp_path, *blocks))


def test_missing_reports(tmp_path):
    with pytest.raises(MeasurementError, match="can't read"):
        worst_slack(tmp_path / "slow.rpt")
    with pytest.raises(MeasurementError, match="can't read"):
        route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(MeasurementError, match="can't read"):
        drc_markers(tmp_path / "6_drc.lyrdb")


def test_garbled_counts(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(MeasurementError, match="antenna__violating__nets"):
        route_violations(metrics)
    metrics.write_text('{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(MeasurementError, match="route__drc_errors"):
        route_violations(metrics)
    metrics.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError, match="not JSON"):
        route_violations(metrics)

    drc = tmp_path / "drc.lyrdb"
    drc.write_text(DRC.read_text()[:400])
    with pytest.raises(MeasurementError, match="not a KLayout report"):
        drc_markers(drc)
    drc.write_text("<report-database><categories/></report-database>")
    with pytest.raises(MeasurementError, match="not a KLayout report database"):
        drc_markers(drc)
