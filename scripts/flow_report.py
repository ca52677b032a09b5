#!/usr/bin/env python3
"""Encoder flow figures"""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.M)
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    """A flow report is missing, incomplete or unreadable."""


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def route_violations(metrics_text, drc_text):
    """Return detailed-route DRC plus antenna violations from the route metrics and DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("the route metrics are not a table")

    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ReportError(f"the route metrics give {key} as {value!r}")
        counts.append(value)
    drc, antenna = counts

    # take the DRC report's markers where they outnumber the router's count
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    return max(drc, markers) + antenna


def worst_slacks(text, corner):
    """Return (setup, hold) worst slack in ns from one corner's timing report."""
    named = re.findall(r"^corner (\S+)$", text, re.M)
    if named != [corner]:
        raise ReportError(f"the {corner} timing report names the corners {named}")
    endpoints = re.findall(r"^endpoints (\d+)$", text, re.M)
    if len(endpoints) != 1 or int(endpoints[0]) == 0:
        raise ReportError(f"the {corner} timing report has no timed endpoints")
    warnings = SETUP_WARNING.findall(text)
    if warnings:
        raise ReportError(f"the {corner} constraints are incomplete: " + "; ".join(warnings))

    # read one finite slack each way
    slacks = []
    for check in ("max", "min"):
        lines = re.findall(rf"^worst slack {check} (.*)$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"the {corner} timing report has {len(lines)} worst {check} slack lines, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise ReportError(f"the {corner} worst {check} slack reads '{lines[0]}'") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"the {corner} worst {check} slack is {value}, so nothing was timed")
        slacks.append(value)
    return tuple(slacks)


def cell_count(metrics_text):
    """Return the placed cells other than fill from the final metrics."""
    metrics = json.loads(metrics_text)
    value = metrics.get("finish__design__instance__count__stdcell")
    if type(value) is not int:
        raise ReportError("the final metrics give no cell count")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--timing", required=True, help="the folder of timing_CORNER.rpt")
    arguments = parser.parse_args()

    try:
        violations = route_violations(
            read_text(os.path.join(arguments.logs, "5_2_route.json")),
            read_text(os.path.join(arguments.reports, "5_route_drc.rpt")),
        )
        cells = cell_count(read_text(os.path.join(arguments.logs, "6_report.json")))
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = worst_slacks(read_text(os.path.join(arguments.timing, f"timing_{corner}.rpt")), corner)
    except ReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"logic_flow: {cells} cells besides fill")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
