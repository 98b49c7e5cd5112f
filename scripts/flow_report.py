#!/usr/bin/env python3
# ============================================================================
# flow_report.py  -  violations and corner slack of the stock flow
# ============================================================================
"""Print the figures of one OpenROAD-flow-scripts run of the sequencer.

violations is the sum of the detailed router's DRC count, the antenna pins
that the last check after routing flags and the markers of KLayout's DRC on
the final GDS. slack_slow_ns and slack_fast_ns are the worse of the setup
and hold worst slack of each corner, from the finish metrics that
flow/corner_slack.tcl adds.
"""
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")

# Agreement of the per-corner worst with the flow's own worst over corners
AGREEMENT_NS = 1e-3

# Larger slack means that no path was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_metrics(path):
    """Metrics JSON of one flow step; a repeated key keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no metrics {path}")

    def last_wins(pairs):
        return {key: value for key, value in pairs}

    try:
        metrics = json.loads(path.read_text(), object_pairs_hook=last_wins)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value}")
    return value


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value != int(value) or value < 0:
        raise ReportError(f"{source}: {key} is {value}, not a count")
    return int(value)


def drc_markers(path, design):
    """Markers in a KLayout report database written for the design's cell."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no DRC report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: root is {root.tag}, not report-database")
    top = root.findtext("top-cell")
    if top != design:
        raise ReportError(f"{path}: top cell is {top}, not {design}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def violations(route, markers, source="route metrics"):
    drc = count(route, "detailedroute__route__drc_errors", source)
    antenna = count(route, "detailedroute__antenna__violating__pins", source)
    return drc + antenna + markers


def corner_slacks(finish, source="finish metrics"):
    """{corner: (setup, hold)} in ns, checked against the flow's worst."""
    slacks = {}
    for corner in CORNERS:
        pair = []
        for check in ("setup", "hold"):
            value = metric(finish, f"finish__timing__{check}__ws__corner:{corner}",
                           source)
            if abs(value) >= UNTIMED_NS:
                raise ReportError(f"{source}: {check} slack at {corner} is {value}, "
                                  "no path was timed")
            pair.append(value)
        slacks[corner] = tuple(pair)

    for index, check in enumerate(("setup", "hold")):
        overall = metric(finish, f"finish__timing__{check}__ws", source)
        worst = min(pair[index] for pair in slacks.values())
        if abs(worst - overall) > AGREEMENT_NS:
            raise ReportError(f"{source}: worst {check} slack over corners {worst} "
                              f"differs from the flow's {overall}")
    return slacks


def figures(work, platform="sky130hd", design="sequencer", variant="base"):
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant

    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    markers = drc_markers(reports / "6_drc.lyrdb", design)
    slacks = corner_slacks(finish)

    result = {"violations": violations(route, markers)}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slacks[corner])
    details = {"markers": markers, "slacks": slacks}
    return result, details


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="sequencer")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)

    try:
        result, details = figures(args.work, args.platform, args.design, args.variant)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"flow_report: {details['markers']} KLayout DRC markers", file=sys.stderr)
    for corner, (setup, hold) in details["slacks"].items():
        print(f"flow_report: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns",
              file=sys.stderr)
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
