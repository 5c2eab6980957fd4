#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number")
    # OpenSTA prints INF, or a huge value, when no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{where}: slack {text} means no constrained path")
    return value


# TIMING REPORT
def parse_timing(text, corner, name="report"):
    """Worst setup and hold slack (ns) from the report of one corner."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"{name}: does not begin with 'corner {corner}'")

    slack = {}
    for line in lines[1:]:
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"{name}: unexpected line '{line}'")
        kind = match.group(1)
        if kind in slack:
            raise ReportError(f"{name}: worst {kind} slack given twice")
        slack[kind] = parse_number(match.group(2), name)

    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"{name}: no worst {kind} slack")
    return slack["max"], slack["min"]


# ROUTER LOG
def parse_route(log_text, drc_text, name="route log"):
    """Violations left by the detailed router: the count after its last iteration."""
    counts = []
    done = False
    for line in log_text.splitlines():
        if "Number of violations" in line:
            match = ROUTE_COUNT.search(line.strip())
            if not match or not match.group(1).isdigit():
                raise ReportError(f"{name}: cannot read '{line.strip()}'")
            counts.append(int(match.group(1)))
            done = False
        elif line.strip() == ROUTE_DONE:
            done = True
    if not counts:
        raise ReportError(f"{name}: no violation count")
    if not done:
        raise ReportError(f"{name}: detailed routing did not complete")

    # The router writes its DRC report only when violations remain.
    violations = counts[-1]
    if violations == 0 and drc_text.strip():
        raise ReportError(f"{name}: no violations logged, but the DRC report lists some")
    return violations


def worst(values):
    return min(values, key=lambda item: item[1])


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("timing", nargs="+", metavar="CORNER=REPORT")
    args = parser.parse_args(argv)

    try:
        reports = {}
        for item in args.timing:
            corner, _, path = item.partition("=")
            if not path:
                raise ReportError(f"'{item}' is not CORNER=REPORT")
            reports[corner] = path
        if sorted(reports) != sorted(CORNERS):
            raise ReportError(f"timing reports for {sorted(reports)}, not {list(CORNERS)}")

        setup, hold = [], []
        for corner in CORNERS:
            path = reports[corner]
            corner_setup, corner_hold = parse_timing(read_text(path), corner, path)
            setup.append((corner, corner_setup))
            hold.append((corner, corner_hold))
            print(f"{corner} corner: setup slack {corner_setup:g} ns, hold slack {corner_hold:g} ns")

        violations = parse_route(read_text(args.route_log), read_text(args.route_drc), args.route_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    setup_corner, setup_slack = worst(setup)
    hold_corner, hold_slack = worst(hold)
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup_slack:g}")
    print(f"hold_slack_ns = {hold_slack:g}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
