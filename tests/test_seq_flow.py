# ==============================================================================================
# tests/test_seq_flow.py: report parsing of the sequencer's flow and reset test
# ==============================================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("seq_flow", "flow/seq_flow.py")
reset = load("seq_reset", "rtl/tb/seq_reset.py")


# ---- routing ----------------------------------------------------------------------------------
def test_route_violations_known_answer():
    assert flow.route_violations((CASES / "route_clean.json").read_text()) == 0
    metrics = json.loads((CASES / "route_clean.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert flow.route_violations(json.dumps(metrics)) == 5


@pytest.mark.parametrize("text", [
    "{\"detailedroute__route__net\": 55,",
    json.dumps({"detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0",
                "detailedroute__antenna__violating__nets": 0}),
])
def test_route_metrics_garbled_or_missing_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# ---- timing -----------------------------------------------------------------------------------
def test_sta_known_answer():
    slow = flow.sta_figures((CASES / "sta_slow.log").read_text())
    fast = flow.sta_figures((CASES / "sta_fast.log").read_text())
    assert slow == {"endpoints": 20, "setup_slack": 24411.6426, "hold_slack": 0.927}
    assert fast == {"endpoints": 20, "setup_slack": 24413.0957, "hold_slack": 0.1393}


def test_worst_over_corners_in_either_order():
    a = {"setup_slack": 5.0, "hold_slack": 0.30}
    b = {"setup_slack": 7.0, "hold_slack": 0.10}
    assert flow.worst({"slow": a, "fast": b}) == (5.0, 0.10)
    assert flow.worst({"fast": b, "slow": a}) == (5.0, 0.10)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("seq_sta: hold_slack = 0.1393\n", ""),
    lambda text: text.replace("hold_slack = 0.1393", "hold_slack = INF"),
    lambda text: text.replace("hold_slack = 0.1393", "hold_slack = 0.1393ns"),
    lambda text: text.replace("endpoints = 20", "endpoints = 0"),
    lambda text: text + "seq_sta: setup_slack = 3.0\n",
    lambda text: "",
])
def test_sta_log_garbled_or_missing_fails(edit):
    text = edit((CASES / "sta_fast.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text)


def test_no_corner_timed_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# ---- reset test -------------------------------------------------------------------------------
def test_reset_log_known_answer():
    found = reset.tb_figures((CASES / "reset_netlist.log").read_text())
    assert found["unknown_outputs"] == 0 and found["samples"] == 98
    text = (CASES / "reset_netlist.log").read_text()
    text = text.replace("unknown_samples = 0", "unknown_samples = 3")
    text = text.replace("unknown_outputs = 0", "unknown_outputs = 1")
    assert reset.tb_figures(text)["unknown_outputs"] == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("known_before_pd = 0", "known_before_pd = 1"),
    lambda text: text.replace("seq_reset_tb: unknown_outputs = 0\n", ""),
    lambda text: text.replace("unknown_samples = 0", "unknown_samples = 2"),
    lambda text: text.replace("samples = 98", "samples = 0"),
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = x"),
    lambda text: "",
])
def test_reset_log_garbled_or_missing_fails(edit):
    text = edit((CASES / "reset_netlist.log").read_text())
    with pytest.raises(reset.ResetError):
        reset.tb_figures(text)
