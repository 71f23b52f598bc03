import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)
FlowError = flow_bench.FlowError


def text(cases, name):
    return (cases / name).read_text()


# static timing

def test_slack_in_ns(cases):
    slack, pin = flow_bench.parse_slack(text(cases, "flow_sta_slow.txt"), "slow")
    assert slack == {"setup": pytest.approx(0.554, abs=1e-9), "hold": pytest.approx(0.128, abs=1e-9)}
    assert pin == {"hold": "0.072", "setup": "2.480"}


def test_negative_slack_is_kept(cases):
    slack, _ = flow_bench.parse_slack(text(cases, "flow_sta_failing.txt"), "fast")
    assert slack["setup"] == pytest.approx(-0.021, abs=1e-9)
    assert slack["hold"] == pytest.approx(0.067, abs=1e-9)


def test_unconstrained_slack_fails(cases):
    with pytest.raises(FlowError, match="setup slack at fast is 1e\\+30: no constrained path"):
        flow_bench.parse_slack(text(cases, "flow_sta_unconstrained.txt"), "fast")


def test_missing_slack_fails(cases):
    with pytest.raises(FlowError, match="no hold slack at slow"):
        flow_bench.parse_slack(text(cases, "flow_sta_no_hold.txt"), "slow")
    with pytest.raises(FlowError, match="no setup slack at slow"):
        flow_bench.parse_slack("", "slow")


def test_twice_printed_slack_fails(cases):
    twice = text(cases, "flow_sta_slow.txt") + "corner_setup_slack 3.1e-10\n"
    with pytest.raises(FlowError, match="no setup slack"):
        flow_bench.parse_slack(twice, "slow")


def test_garbled_slack_fails(cases):
    with pytest.raises(FlowError, match="hold slack at slow is not a number"):
        flow_bench.parse_slack(text(cases, "flow_sta_garbled.txt"), "slow")


# routing

def test_violations_after_the_last_iteration(cases):
    # the router's last count (2) agrees with the report; the antenna count is the last check's (1)
    assert flow_bench.count_violations(text(cases, "flow_route_drc.rpt"), text(cases, "flow_route.log")) == (2, 1)


def test_clean_route(cases):
    assert flow_bench.count_violations("", text(cases, "flow_route_clean.log")) == (0, 0)


def test_route_log_without_a_count_fails(cases):
    with pytest.raises(FlowError, match="hold no count"):
        flow_bench.count_violations(text(cases, "flow_route_drc.rpt"), text(cases, "flow_route_no_count.log"))


@pytest.mark.parametrize("report, log", [("flow_route_drc.rpt", "flow_route_clean.log"), (None, "flow_route.log")])
def test_report_and_log_disagreeing_fail(cases, report, log):
    drc = text(cases, report) if report else ""
    with pytest.raises(FlowError, match="disagree"):
        flow_bench.count_violations(drc, text(cases, log))


def test_route_log_without_an_antenna_count_fails(cases):
    with pytest.raises(FlowError, match="no antenna count"):
        flow_bench.count_violations(text(cases, "flow_route_drc.rpt"), text(cases, "flow_route_no_antenna.log"))


# the bench as a whole

def test_main_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError("the flow bench ran a tool without a run folder")

    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow_bench.subprocess, "run", no_run)
    with pytest.raises(SystemExit) as stop:
        flow_bench.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
