import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"
SLACK = Path("reports") / run_flow.DESIGN / "6_corner_slack.rpt"
FINAL = Path("logs") / run_flow.DESIGN / "6_report.json"
ROUTE = Path("logs") / run_flow.DESIGN / "5_2_route.json"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def edit_json(path, **values):
    table = json.loads(path.read_text())
    table.update(values)
    path.write_text(json.dumps(table))


def test_known_figures(work):
    figures = run_flow.figures(work)
    assert figures["setup_slack_ns"] == 7.25
    assert figures["hold_slack_ns"] == 0.0875
    assert figures["violations"] == 5
    assert figures["area_um2"] == 3942.58
    assert figures["cells"] == 188


def test_worst_corner_in_the_other_order(work):
    # slow now holds the worse hold slack and fast the worse setup slack
    (work / SLACK).write_text("slow setup 9.5\nslow hold 0.0875\nfast setup 7.25\nfast hold 0.5125\n")
    figures = run_flow.figures(work)
    assert figures["setup_slack_ns"] == 7.25
    assert figures["hold_slack_ns"] == 0.0875
    assert figures["setup_slack_fast_ns"] == 7.25


def test_negative_slack_is_kept(work):
    (work / SLACK).write_text("slow setup -1.5\nslow hold 0.5125\nfast setup 9.5\nfast hold -2e-03\n")
    edit_json(work / FINAL, finish__timing__setup__ws=-1.5, finish__timing__hold__ws=-0.002)
    figures = run_flow.figures(work)
    assert figures["setup_slack_ns"] == -1.5
    assert figures["hold_slack_ns"] == -0.002


def test_garbled_slack_line_fails(work):
    (work / SLACK).write_text("slow setup 7.25\nslow hold INF\nfast setup 9.5\nfast hold 0.0875\n")
    with pytest.raises(run_flow.FlowError, match="unparsed"):
        run_flow.figures(work)


def test_untimed_corner_fails(work):
    (work / SLACK).write_text("slow setup 7.25\nslow hold 0.5125\nfast setup 1e+30\nfast hold 0.0875\n")
    with pytest.raises(run_flow.FlowError, match="no setup path"):
        run_flow.figures(work)


def test_missing_corner_fails(work):
    (work / SLACK).write_text("slow setup 7.25\nslow hold 0.5125\n")
    with pytest.raises(run_flow.FlowError, match="fast setup"):
        run_flow.figures(work)


def test_missing_report_fails(work):
    (work / SLACK).unlink()
    with pytest.raises(run_flow.FlowError, match="no corner slack report"):
        run_flow.figures(work)


def test_disagreement_with_the_flow_fails(work):
    edit_json(work / FINAL, finish__timing__hold__ws=0.5125)
    with pytest.raises(run_flow.FlowError, match="hold"):
        run_flow.figures(work)


@pytest.mark.parametrize("path, key", [(ROUTE, "detailedroute__route__drc_errors"),
                                       (ROUTE, "detailedroute__antenna__violating__nets"),
                                       (FINAL, "finish__design__instance__count")])
def test_missing_metric_fails(work, path, key):
    table = json.loads((work / path).read_text())
    del table[key]
    (work / path).write_text(json.dumps(table))
    with pytest.raises(run_flow.FlowError, match=key):
        run_flow.figures(work)


def test_unparsed_metric_fails(work):
    edit_json(work / ROUTE, detailedroute__route__drc_errors="N/A")
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.figures(work)


def test_garbled_metrics_file_fails(work):
    (work / ROUTE).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.figures(work)


def test_gate_figures():
    text = "check boost order: ok\nfailures = 2\nunknown_outputs = 0\n"
    assert run_flow.gate_figures(text, 0, "log") == {"gate_failures": 2, "gate_unknown_outputs": 0}


def test_gate_figures_missing_line_fails():
    with pytest.raises(run_flow.FlowError, match="unknown_outputs"):
        run_flow.gate_figures("error: logic: iverilog exited 2\nfailures = 0\n", 1, "log")
