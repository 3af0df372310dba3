import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures as figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(report, route):
    return subprocess.run([sys.executable, SCRIPT, case(report), case(route)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(output):
    found = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"stray line on stdout: {line!r}"
        found[name] = float(value)
    return found


# known answer

def test_known_case():
    result = run("known.rpt", "route_known.json")
    assert result.returncode == 0, result.stderr
    assert list(printed(result.stdout)) == [
        "violations", "setup_slack_ns", "hold_slack_ns", "area_um2", "cells"]
    found = printed(result.stdout)
    # route 4, slew 1, cap 2, fanout 0, antenna 3
    assert found["violations"] == 10
    assert found["setup_slack_ns"] == pytest.approx(12.5)
    assert found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["area_um2"] == pytest.approx(600.5)
    assert found["cells"] == 42


def test_clean_route_adds_nothing():
    result = run("known.rpt", "route_clean.json")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["violations"] == 6


def test_only_the_final_drc_count_is_taken():
    assert figures.route_drc({"detailedroute__route__drc_errors__iter:0": 71,
                              "detailedroute__route__drc_errors": 0}) == 0


# worst corner in both orders

def test_slow_setup_and_fast_hold_worse():
    values = figures.parse_report(open(case("known.rpt")).read())
    result, _, setup, hold = figures.summarize(values, 0)
    assert setup == {"slow": 12.5, "fast": 30.25}
    assert hold == {"slow": 0.4, "fast": 0.08}
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(0.08)


def test_fast_setup_and_slow_hold_worse():
    result = run("fast_worse.rpt", "route_clean.json")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["setup_slack_ns"] == pytest.approx(12.5)
    assert found["hold_slack_ns"] == pytest.approx(0.08)
    assert found["violations"] == 0


def test_negative_slack_keeps_its_sign():
    result = run("negative.rpt", "route_clean.json")
    assert result.returncode == 0, result.stderr
    found = printed(result.stdout)
    assert found["setup_slack_ns"] == pytest.approx(-0.5)
    assert found["hold_slack_ns"] == pytest.approx(-0.03)


# inputs that must fail

@pytest.mark.parametrize("report", [
    "missing_corner.rpt",
    "missing_antenna.rpt",
    "garbled_slack.rpt",
    "fractional_count.rpt",
    "unconstrained.rpt",
    "stray_line.rpt",
    "duplicate.rpt",
    "empty.rpt",
    "no_such_report.rpt",
])
def test_bad_report_fails(report):
    result = run(report, "route_known.json")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("route", [
    "route_missing.json",
    "route_garbled.json",
    "no_such_route.json",
])
def test_bad_route_metrics_fail(route):
    result = run("known.rpt", route)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e30"])
def test_slack_that_is_no_number_fails(value):
    text = open(case("known.rpt")).read().replace("hold_slack_ns fast = 0.0800",
                                                  f"hold_slack_ns fast = {value}")
    with pytest.raises(figures.FigureError):
        figures.summarize(figures.parse_report(text), 0)


@pytest.mark.parametrize("value", [-1, 2.5, "3", True, None])
def test_route_count_that_is_no_count_fails(value):
    with pytest.raises(figures.FigureError):
        figures.route_drc({"detailedroute__route__drc_errors": value})
