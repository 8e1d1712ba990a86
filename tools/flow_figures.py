#!/usr/bin/env python3
"""Slack and route violations of a design through the OpenROAD flow."""

import argparse
import re
import sys

SECTION = re.compile(r"^corner (\S+) path_delay (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^\s*violation type:\s*(\S.*)$")
BBOX = re.compile(r"^\s*bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class ReportError(ValueError):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def path_slacks(text):
    """Slack of every reported path, keyed by (corner, "max" or "min")."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        header = SECTION.match(line)
        if header:
            section = header.groups()
            if section in slacks:
                raise ReportError(f"line {number}: corner {section[0]} {section[1]} repeated")
            slacks[section] = []
            continue
        if "No paths found" in line:
            raise ReportError(f"line {number}: no paths")
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match or section is None:
            raise ReportError(f"line {number}: unreadable slack: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"line {number}: slack {value} marked {match.group(2)}")
        slacks[section].append(value)
    return slacks


def worst_slack(slacks, corners, delay):
    worst = None
    for corner in corners:
        values = slacks.get((corner, delay))
        if not values:
            raise ReportError(f"no {delay} path at corner {corner}")
        worst = min(values) if worst is None else min(worst, min(values))
    return worst


def route_drc_count(text):
    """Violations listed in a detailed router's DRC report; an empty report has none."""
    count = 0
    bounded = True
    for number, line in enumerate(text.splitlines(), 1):
        if VIOLATION.match(line):
            if not bounded:
                raise ReportError(f"line {number}: violation {count} has no bbox")
            count += 1
            bounded = False
        elif BBOX.match(line):
            bounded = True
        elif "violation" in line or "bbox" in line:
            raise ReportError(f"line {number}: unreadable entry: {line.strip()}")
    if not bounded:
        raise ReportError(f"violation {count} has no bbox")
    if count == 0 and text.strip():
        raise ReportError("report holds text but no violation")
    return count


def antenna_count(text):
    counts = ANTENNA.findall(text)
    if len(counts) != 1:
        raise ReportError(f"{len(counts)} antenna summaries, expected one")
    return int(counts[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, help="report_checks output by corner")
    parser.add_argument("--route-drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--antennas", required=True, help="log of check_antennas on the final database")
    parser.add_argument("--corners", default="slow,fast")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        slacks = path_slacks(read(args.slack))
        setup = worst_slack(slacks, corners, "max")
        hold = worst_slack(slacks, corners, "min")
        violations = route_drc_count(read(args.route_drc)) + antenna_count(read(args.antennas))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
