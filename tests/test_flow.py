import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# ROUTER VIOLATIONS

def test_violations_are_the_final_count_not_the_first_iteration():
    assert flow.read_router_violations(CASES / "flow_route_metrics.json") == 0


def test_violations_left_after_routing_are_counted():
    assert flow.read_router_violations(CASES / "flow_route_metrics_left.json") == 3


@pytest.mark.parametrize("name", ["flow_route_metrics_garbled.json", "flow_route_metrics_text.json",
                                  "flow_route_metrics_missing.json", "flow_sta_slow.log"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(flow.FlowError):
        flow.read_router_violations(CASES / name)


# WORST SLACK

def test_setup_and_hold_are_read_apart():
    assert flow.read_worst_slacks((CASES / "flow_sta_slow.log").read_text()) == {"max": 0.0597, "min": 3.9836}


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -0.1504\nworst slack min 0.0211\n"
    assert flow.read_worst_slacks(text) == {"max": -0.1504, "min": 0.0211}


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_no_hold.log", "flow_sta_unconstrained.log"])
def test_unreadable_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_worst_slacks((CASES / name).read_text())


def test_missing_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_worst_slacks("")


def test_slack_reported_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.read_worst_slacks("worst slack max 0.2\nworst slack min 1.0\nworst slack max 0.1\n")


# WORST CORNER

@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 0.0597, "fast": 0.4928}, (0.0597, "slow")),
    ({"slow": 0.4928, "fast": 0.0597}, (0.0597, "fast")),
    ({"slow": -0.2, "fast": 0.1}, (-0.2, "slow")),
    ({"slow": 0.1, "fast": -0.2}, (-0.2, "fast")),
])
def test_worse_corner_wins_in_either_order(slacks, expected):
    assert flow.worst_corner(slacks) == expected


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


# DERATE IN THE FLOW'S SDC

def test_derate_is_found():
    path = CASES / "flow_final.sdc"
    flow.check_derate(path.read_text(), path)


def test_missing_derate_fails():
    path = CASES / "flow_final_no_derate.sdc"
    with pytest.raises(flow.FlowError):
        flow.check_derate(path.read_text(), path)


# RUNS THAT FAIL

def test_time_out_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run(["sleep", "5"], tmp_path / "sleep.log", 0.2)


def test_failing_command_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited"):
        flow.run(["false"], tmp_path / "false.log", 5)


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_missing_kit_or_flow_prints_no_figure(variable, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(variable, str(tmp_path / "nokit"))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out
