import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow/run_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TIMING_LOG = "Warning: There is 1 unconstrained endpoint.\nworst_setup_ns = 19.7173\nworst_hold_ns = 0.5335\n"


def test_slacks_known_answer():
    assert flow.parse_slacks(TIMING_LOG, "log") == {"setup": 19.7173, "hold": 0.5335}


@pytest.mark.parametrize("setup, hold", [(19.7, 0.53), (0.53, 19.7), (-0.2, 3.0), (3.0, -0.2)])
def test_worst_slack_takes_the_lower_in_either_order(setup, hold):
    assert flow.worst_slack({"setup": setup, "hold": hold}) == min(setup, hold)


@pytest.mark.parametrize("text", [
    "worst_setup_ns = 19.7\n",
    "worst_setup_ns = 19.7\nworst_hold_ns = INF\n",
    "worst_setup_ns = 19.7\nworst_hold_ns = 0.5\nworst_hold_ns = 0.4\n",
    "Error: flow/timing.tcl, 4 cannot open 'x.spef'.\nworst_setup_ns = 19.7\nworst_hold_ns = 0.5\n",
])
def test_slacks_reject_missing_garbled_and_failed_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text, "log")


def write_route(work, metrics, markers):
    logs = work / "logs" / flow.STAGE
    reports = work / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if metrics is not None:
        (logs / "5_2_route.json").write_text(json.dumps(metrics))
    marker = "Metal2 Short\n  violation type: Short\n    srcs: net12 net40\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(marker * markers)


ROUTED = {
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna__violating__pins": 3,
}


def test_route_violations_known_answer(tmp_path):
    write_route(tmp_path, ROUTED, 2)
    assert flow.route_violations(tmp_path) == (2, 1, 3)


def test_route_markers_must_agree_with_the_metrics(tmp_path):
    write_route(tmp_path, ROUTED, 1)
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.route_violations(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    write_route(tmp_path, None, 0)
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.route_violations(tmp_path)


@pytest.mark.parametrize("key", sorted(ROUTED))
def test_missing_or_garbled_metric_fails(tmp_path, key):
    metrics = dict(ROUTED)
    metrics[key] = "ERR"
    write_route(tmp_path, metrics, 2)
    with pytest.raises(flow.FlowError, match=key):
        flow.route_violations(tmp_path)
