from pathlib import Path

import pytest

from nictherm import flow
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_sta_slow.txt").read_text()
FAST = (CASES / "flow_sta_fast.txt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def with_slack(text, kind, value):
    lines = [f"worst slack {kind} {value}" if line.startswith(f"worst slack {kind} ") else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


# slack
def test_recorded_corners_give_their_slacks():
    assert flow.worst_slacks(SLOW) == pytest.approx((20.8596, 0.2876))
    assert flow.worst_slacks(FAST) == pytest.approx((23.2849, 0.1219))


def test_negative_slack_stays_negative():
    setup, hold = flow.worst_slacks(with_slack(with_slack(SLOW, "max", "-0.0450"), "min", "-1.2e-02"))
    assert setup == pytest.approx(-0.045)
    assert hold == pytest.approx(-0.012)


def test_worse_corner_wins_in_either_order():
    slow = flow.worst_slacks(with_slack(SLOW, "min", "-0.0300"))
    fast = flow.worst_slacks(FAST)
    expected = (pytest.approx(20.8596), pytest.approx(-0.03))
    assert flow.worst_of({"slow": slow, "fast": fast}) == expected
    assert flow.worst_of({"fast": fast, "slow": slow}) == expected
    assert flow.worst_of({"slow": (1.0, 0.5), "fast": (-2.0, 0.7)}) == (-2.0, 0.5)
    assert flow.worst_of({"fast": (-2.0, 0.7), "slow": (1.0, 0.5)}) == (-2.0, 0.5)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 20.8780\n",
    "worst slack min 0.2980\n",
    "worst slack max INF\nworst slack min 0.2980\n",
    "worst slack max 20.8780\nworst slack min nan\n",
    "worst slack max 2O.878\nworst slack min 0.2980\n",
    "worst slack max 20.8780\nworst slack min 0.2980\nworst slack min 0.1000\n",
])
def test_missing_or_garbled_slack_is_refused(text):
    with pytest.raises(MeasurementError):
        flow.worst_slacks(text)


def test_no_corner_is_refused():
    with pytest.raises(MeasurementError):
        flow.worst_of({})


# route violations
def test_recorded_route_gives_its_violations():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 0',
                                               '"detailedroute__route__drc_errors": 3')) == 3


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": null}',
])
def test_missing_or_garbled_route_metrics_are_refused(text):
    with pytest.raises(MeasurementError):
        flow.route_violations(text)


# size
def test_recorded_size():
    assert flow.design_size(SLOW) == (880, pytest.approx(12624.6))
    with pytest.raises(MeasurementError):
        flow.design_size("cells 879\n")


# limits
def test_violated_limits_are_counted():
    assert flow.electrical_violations(SLOW) == 0
    report = ("max fanout\n\nPin  Limit Fanout  Slack\n"
              "clkbuf_0_clk/X   8     16     -8 (VIOLATED)\n"
              "input4/X         8     9      -1 (VIOLATED)\n")
    assert flow.electrical_violations(SLOW + report) == 2


# whole script
def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    def stopped(*args):
        raise MeasurementError("the flow stopped with exit code 2")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "corner_libraries", lambda *args: {"slow": ["slow.lib"], "fast": ["fast.lib"]})
    monkeypatch.setattr(flow, "run_flow", stopped)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


def test_missing_reports_give_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "corner_libraries", lambda *args: {"slow": ["slow.lib"], "fast": ["fast.lib"]})
    monkeypatch.setattr(flow, "run_flow", lambda *args: None)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    out = capsys.readouterr().out
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "cells"):
        assert f"{name} =" not in out
