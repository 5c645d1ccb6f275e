#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
VIOLATION = "violation type:"
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None


# timing reports of report_checks, one corner and one check each

def worst_slack(path, delay):
    text = read_text(path)

    units = TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise ReportError(f"{path}: time unit {' '.join(units) or 'missing'}, 1ns expected")
    if "No paths found" in text:
        raise ReportError(f"{path}: no constrained paths")

    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        match = SLACK_LINE.match(line)
        if not match:
            continue
        try:
            slack = float(match[1])
        except ValueError:
            raise ReportError(f"{path}: line {number} has a slack that is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"{path}: line {number} has a slack that is not finite")
        # a violation rounded to four digits can print as -0.0000
        if (match[2] == "MET") != (slack >= 0) and slack != 0:
            raise ReportError(f"{path}: line {number} marks a slack of {slack} as {match[2]}")
        slacks.append(slack)

    if not slacks:
        raise ReportError(f"{path}: no slack found")
    types = PATH_TYPE.findall(text)
    if len(types) != len(slacks):
        raise ReportError(f"{path}: {len(types)} paths but {len(slacks)} slacks, the report is cut")
    if set(types) != {delay}:
        raise ReportError(f"{path}: path types {sorted(set(types))}, only {delay} expected")
    return min(slacks)


# router results: the metrics count, checked against the listed violations

def route_violations(drc_path, metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS not in metrics:
        raise ReportError(f"{metrics_path}: no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path}: {ROUTE_ERRORS} is {count!r}, not a count")

    lines = [line for line in read_text(drc_path).splitlines() if line.strip()]
    listed = sum(line.startswith(VIOLATION) for line in lines)
    if lines and not listed:
        raise ReportError(f"{drc_path}: lines but no '{VIOLATION}'")
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, {metrics_path} counts {count}")
    return count


def figures(reports, logs):
    values = {}
    for check, delay in CHECKS.items():
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = worst_slack(Path(reports) / f"7_{check}_{corner}.rpt", delay)
        values[f"{check}_slack_ns"] = min(values[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    values["violations"] = route_violations(Path(reports) / "5_route_drc.rpt", Path(logs) / "5_2_route.json")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and router violations of the routed sequencer")
    parser.add_argument("reports", help="the flow's report folder, with 7_*.rpt and 5_route_drc.rpt")
    parser.add_argument("logs", help="the flow's log folder, with 5_2_route.json")
    args = parser.parse_args(argv)

    try:
        values = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    main_names = ("setup_slack_ns", "hold_slack_ns", "violations")
    for name in main_names + tuple(name for name in values if name not in main_names):
        value = values[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
