import json
import sys
from pathlib import Path

import pytest

# the project root, so that a bare pytest finds the measure package
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402
from measure.wrdata import RecordError, report  # noqa: E402

SDC = """set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""
CORNER_REPORT = """slow setup_ns 23.3690
slow hold_ns 0.5733
fast setup_ns 24.2432
fast hold_ns 0.2409
"""
VIOLATION = """violation type: Metal Spacing
\tsrcs: net:_039_
\tbbox = (44.6900, 33.9450) - (44.8750, 34.0400) on Layer met1
"""


@pytest.fixture
def reports(tmp_path, monkeypatch):
    """A finished flow's reports as flow/run.sh leaves them, with the flow itself not run."""
    logs, reports, results = (tmp_path / name for name in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 23.369009,
                                                    "finish__timing__hold__ws": 0.240913}))
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_corner_slack.rpt").write_text(CORNER_REPORT)
    (results / "6_1_fill.sdc").write_text(SDC)
    monkeypatch.setattr(flow, "ROOT", str(tmp_path))
    monkeypatch.setattr(flow, "LOGS", str(logs))
    monkeypatch.setattr(flow, "REPORTS", str(reports))
    monkeypatch.setattr(flow, "RESULTS", str(results))
    monkeypatch.setattr(flow, "run_flow", lambda: None)
    return tmp_path


def test_figures(reports):
    figures = flow.measure()
    assert figures == {"route_violations": 0, "setup_slack_ns": pytest.approx(23.369009),
                       "hold_slack_ns": pytest.approx(0.240913)}


def test_violations_counted_and_listed(reports):
    (reports / "logs" / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": 2}))
    (reports / "reports" / "5_route_drc.rpt").write_text(VIOLATION * 2)
    assert flow.measure()["route_violations"] == 2


@pytest.mark.parametrize("path, text, message", [
    ("reports/5_route_drc.rpt", None, "cannot read"),
    ("reports/5_route_drc.rpt", VIOLATION, "lists 1 violations"),
    ("logs/6_report.json", None, "cannot read"),
    ("logs/6_report.json", "{", "not JSON"),
    ("logs/6_report.json", json.dumps({"finish__timing__setup__ws": 23.369}), "no finish__timing__hold__ws"),
    ("logs/5_2_route.json", json.dumps({"detailedroute__route__drc_errors": "0"}), "not a finite number"),
    ("reports/6_corner_slack.rpt", None, "cannot read"),
    ("reports/6_corner_slack.rpt", CORNER_REPORT.replace("fast hold_ns", "fast hld_ns"), "line 4"),
    ("reports/6_corner_slack.rpt", CORNER_REPORT.split("fast")[0], "no setup slack at fast"),
    ("reports/6_corner_slack.rpt", CORNER_REPORT.replace("0.2409", "0.3409"), "not the worse corner"),
    ("reports/6_corner_slack.rpt", CORNER_REPORT.replace("0.2409", "1e30"), "no slack"),
    ("results/6_1_fill.sdc", None, "cannot read"),
    ("results/6_1_fill.sdc", SDC.replace("1.0500", "1.0000"), "not 1.05"),
    ("results/6_1_fill.sdc", SDC.split("\n")[0], "no late derate"),
])
def test_a_report_that_cannot_be_read_fails(reports, path, text, message):
    target = reports / path
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    with pytest.raises(RecordError, match=message):
        flow.measure()


def test_failure_prints_no_figure(reports, capsys):
    (reports / "reports" / "6_corner_slack.rpt").unlink()
    with pytest.raises(SystemExit) as stop:
        report("flow", flow.measure)
    assert str(stop.value).startswith("flow: cannot read")
    assert "\n" not in str(stop.value)
    assert capsys.readouterr().out == ""
