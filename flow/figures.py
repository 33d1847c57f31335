#!/usr/bin/env python3
"""The flow's figures from its reports and route log: worst slack over the corners, and violations."""
import math
import os
import re
import sys

CORNERS = ("slow", "fast")

# a corner without any timed path reads as about 1e30
NO_PATH = 1e29

SLACK_LINE = re.compile(r"corner (\S+) setup_slack (\S+) hold_slack (\S+)")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: '{text}' is not a number")
    if not math.isfinite(value) or abs(value) >= NO_PATH:
        raise FlowError(f"{path}: slack {text} is no timed path")
    return value


def corner_slack(path, corners=CORNERS):
    """Setup and hold slack of each corner, from the final report's 6_corner_slack.rpt."""
    slack = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line '{line.strip()}'")
        corner = match.group(1)
        if corner in slack:
            raise FlowError(f"{path}: corner {corner} appears twice")
        slack[corner] = (number(match.group(2), path), number(match.group(3), path))
    missing = [corner for corner in corners if corner not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for corner {', '.join(missing)}")
    extra = sorted(set(slack) - set(corners))
    if extra:
        raise FlowError(f"{path}: unknown corner {', '.join(extra)}")
    return slack


def worst_slack(slack):
    """Worst setup and worst hold slack over the corners."""
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


def last_count(pattern, text, path, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"{path}: no {what} count")
    return int(counts[-1])


def violations(route_log, drc_report, antenna_report):
    """Routing DRC plus antenna violations: the last counts in the detailed route's log, the DRC one
    checked against the router's own report, which lists each violation."""
    log = read(route_log)
    drc = last_count(DRC_COUNT, log, route_log, "routing DRC")
    antenna = last_count(ANTENNA_COUNT, log, route_log, "antenna")
    listed = len(DRC_ENTRY.findall(read(drc_report)))
    if listed != drc:
        raise FlowError(f"{drc_report}: {listed} violations listed, the route log counts {drc}")
    read(antenna_report)
    return drc + antenna


def figures(reports, logs):
    slack = corner_slack(os.path.join(reports, "6_corner_slack.rpt"))
    setup, hold = worst_slack(slack)
    count = violations(os.path.join(logs, "5_2_route.log"),
                       os.path.join(reports, "5_route_drc.rpt"),
                       os.path.join(reports, "drt_antennas.log"))
    return slack, setup, hold, count


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        slack, setup, hold, count = figures(*argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slack[corner][0]:.4f} ns, hold slack {slack[corner][1]:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
