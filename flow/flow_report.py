#!/usr/bin/env python3
"""Figures of the routed sequencer from the flow's slack report and detailed-route log."""

import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup_slack_ns", "hold_slack_ns")

# The slack report holds "corner NAME CHECK VALUE" lines; OpenSTA gives about 1e30 for a corner
# with no constrained path, which must not pass as a large slack.
SLACK_LINE = re.compile(r"^corner (\S+) (\S+) (\S+)$")
ENDPOINT_LINE = re.compile(r"^endpoints (\d+)$")
MAX_SLACK_NS = 1e3

VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
COMPLETE_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
MARKER_LINE = re.compile(r"^\s*violation type:")


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError("%s: %s" % (path, error.strerror))


def parse_slack(lines, where="slack report"):
    slack = {}
    endpoints = None
    for line in lines:
        line = line.strip()
        match = SLACK_LINE.match(line)
        if match:
            corner, check, text = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError("%s: unknown corner or check in %r" % (where, line))
            try:
                value = float(text)
            except ValueError:
                raise ReportError("%s: %r is not a number" % (where, line))
            if not math.isfinite(value) or abs(value) >= MAX_SLACK_NS:
                raise ReportError("%s: %s %s is %s, so no path was timed" % (where, corner, check, text))
            if (corner, check) in slack:
                raise ReportError("%s: %s %s is given twice" % (where, corner, check))
            slack[(corner, check)] = value
            continue
        match = ENDPOINT_LINE.match(line)
        if match:
            endpoints = int(match.group(1))
        elif line.startswith("corner ") or line.startswith("endpoints"):
            raise ReportError("%s: unparsed line %r" % (where, line))
    missing = [corner + " " + check for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError("%s: no slack for %s" % (where, ", ".join(missing)))
    if not endpoints:
        raise ReportError("%s: no timing endpoint was counted" % where)
    return slack


def parse_route(log_lines, drc_lines=None, where="route log"):
    """Violations after the last detailed-route iteration, checked against the DRC report."""
    counts = []
    complete = False
    for line in log_lines:
        if "Number of violations" in line:
            match = VIOLATION_LINE.search(line)
            if not match:
                raise ReportError("%s: unparsed line %r" % (where, line.strip()))
            counts.append(int(match.group(1)))
        elif COMPLETE_LINE.search(line):
            complete = True
    if not counts:
        raise ReportError("%s: no violation count" % where)
    if not complete:
        raise ReportError("%s: detailed routing did not complete" % where)
    violations = counts[-1]
    if drc_lines is not None:
        markers = sum(1 for line in drc_lines if MARKER_LINE.match(line))
        if markers != violations:
            raise ReportError("%s: %d violations, but the DRC report lists %d" % (where, violations, markers))
    return violations


def figures(slack_path, route_path, drc_path=None):
    slack = parse_slack(read_lines(slack_path), slack_path)
    drc_lines = None if drc_path is None else read_lines(drc_path)
    violations = parse_route(read_lines(route_path), drc_lines, route_path)
    result = []
    for check in CHECKS:
        result.append((check, min(slack[(corner, check)] for corner in CORNERS)))
    result.append(("route_violations", violations))
    for corner in CORNERS:
        for check in CHECKS:
            result.append((check.replace("_ns", "_%s_ns" % corner), slack[(corner, check)]))
    return result


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: flow_report.py SLACK_LOG ROUTE_LOG [DRC_REPORT]", file=sys.stderr)
        return 2
    try:
        result = figures(*argv[1:])
    except ReportError as error:
        print("flow_report: %s" % error, file=sys.stderr)
        return 1
    for name, value in result:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
