import os

import pytest

from measure import cli, flow
from measure.waveform import WaveformError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as f:
        return f.read()


def figures(capsys):
    out = capsys.readouterr().out
    pairs = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# ROUTE LOG

def test_last_route_iteration_and_antenna_check_count():
    assert flow.route_violations(text("route_clean.log")) == (0, 0, 0)
    assert flow.route_violations(text("route_dirty.log")) == (3, 1, 2)


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_no_antenna.log"])
def test_route_log_without_a_count_fails(name):
    with pytest.raises(WaveformError):
        flow.route_violations(text(name))


# CORNER TIMING

def test_corner_slacks_keep_their_signs():
    assert flow.corner_slacks(text("timing_slow_late.log")) == ("slow", -0.125, 0.41)
    assert flow.corner_slacks(text("timing_fast_early.log")) == ("fast", 6.0, -0.031)


@pytest.mark.parametrize("order", [("timing_slow.log", "timing_fast.log"),
                                   ("timing_fast.log", "timing_slow.log")])
def test_worst_of_each_check_in_either_order(order):
    setup, hold, _ = flow.worst_slacks([text(name) for name in order])
    assert setup == pytest.approx(4.4786)
    assert hold == pytest.approx(0.2986)


@pytest.mark.parametrize("order", [("timing_slow_late.log", "timing_fast_early.log"),
                                   ("timing_fast_early.log", "timing_slow_late.log")])
def test_negative_worst_comes_from_either_corner(order):
    setup, hold, _ = flow.worst_slacks([text(name) for name in order])
    assert setup == pytest.approx(-0.125)
    assert hold == pytest.approx(-0.031)


@pytest.mark.parametrize("name", ["timing_unconstrained.log", "timing_no_hold.log", "timing_garbled.log"])
def test_bad_corner_log_fails(name):
    with pytest.raises(WaveformError):
        flow.corner_slacks(text(name))


def test_one_corner_or_a_repeated_corner_fails():
    with pytest.raises(WaveformError):
        flow.worst_slacks([text("timing_slow.log")])
    with pytest.raises(WaveformError):
        flow.worst_slacks([text("timing_slow.log"), text("timing_slow_late.log")])


# COMMAND

def test_flow_figures(capsys):
    assert cli.main(["flow", "--route", case("route_dirty.log"),
                     "--timing", case("timing_fast_early.log"), case("timing_slow.log")]) == 0
    result = figures(capsys)
    assert result["route_violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(4.479, abs=1e-3)
    assert result["hold_slack_ns"] == pytest.approx(-0.031)


def test_missing_report_fails(capsys):
    assert cli.main(["flow", "--route", case("no_such.log"),
                     "--timing", case("timing_slow.log"), case("timing_fast.log")]) == 1
    assert cli.main(["flow", "--route", case("route_clean.log"),
                     "--timing", case("timing_slow.log"), case("no_such.log")]) == 1
    assert "setup_slack_ns" not in figures(capsys)
