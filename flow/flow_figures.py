#!/usr/bin/env python3
"""Figures of the routed pixel logic from the final STA report and the router's metrics."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
COUNTS = ("max_slew_violations", "max_cap_violations", "max_fanout_violations", "antenna_nets")
DRC_METRIC = "detailedroute__route__drc_errors"

# With no constrained path OpenSTA gives a slack of 1e30 in its own units, so we refuse any slack
# this large.
SLACK_LIMIT_NS = 1e6

LINE = re.compile(r"^(?P<name>[a-z0-9_]+(?: [a-z]+)?) = (?P<value>\S+)$")


class FigureError(Exception):
    pass


def parse_report(text):
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"line {number} is not 'name = value': {raw!r}")
        name = match["name"]
        if name in values:
            raise FigureError(f"{name} is given twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise FigureError(f"{name} has no number: {match['value']!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {match['value']!r}")
        values[name] = value
    return values


def require(values, name):
    if name not in values:
        raise FigureError(f"{name} is missing")
    return values[name]


def count(values, name):
    value = require(values, name)
    if value < 0 or value != int(value):
        raise FigureError(f"{name} is not a count: {value}")
    return int(value)


def slack(values, name):
    value = require(values, name)
    if abs(value) >= SLACK_LIMIT_NS:
        raise FigureError(f"{name} = {value}: no constrained path")
    return value


def route_drc(metrics):
    if DRC_METRIC not in metrics:
        raise FigureError(f"{DRC_METRIC} is missing from the route metrics")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{DRC_METRIC} is not a count: {value!r}")
    return value


def summarize(values, drc_errors):
    parts = {"route_drc": drc_errors}
    for name in COUNTS:
        parts[name] = count(values, name)

    setup = {corner: slack(values, f"setup_slack_ns {corner}") for corner in CORNERS}
    hold = {corner: slack(values, f"hold_slack_ns {corner}") for corner in CORNERS}

    area = require(values, "area_um2")
    if area <= 0:
        raise FigureError(f"area_um2 is not positive: {area}")
    cells = count(values, "cells")
    if cells == 0:
        raise FigureError("cells is zero")

    figures = {
        "violations": sum(parts.values()),
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "area_um2": area,
        "cells": cells,
    }
    return figures, parts, setup, hold


def format_figures(figures):
    return "\n".join([
        f"violations = {figures['violations']}",
        f"setup_slack_ns = {figures['setup_slack_ns']:.3f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.3f}",
        f"area_um2 = {figures['area_um2']:.1f}",
        f"cells = {figures['cells']}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="figures written by flow/final_sta.tcl")
    parser.add_argument("route_metrics", help="the detailed route's JSON metrics (5_2_route.json)")
    args = parser.parse_args(argv)

    try:
        with open(args.report) as handle:
            values = parse_report(handle.read())
        with open(args.route_metrics) as handle:
            metrics = json.load(handle)
        if not isinstance(metrics, dict):
            raise FigureError("the route metrics are not a JSON object")
        figures, parts, setup, hold = summarize(values, route_drc(metrics))
    except (OSError, ValueError, FigureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    print(format_figures(figures))
    breakdown = ", ".join(f"{name} {value}" for name, value in parts.items())
    print(f"violations: {breakdown}", file=sys.stderr)
    for corner in CORNERS:
        print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
