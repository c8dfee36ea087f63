#!/usr/bin/env python3
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.0005    # the corner report prints 4 decimals

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"\s+srcs:.*")
POINT = r"\(\s*-?[\d.]+,\s*-?[\d.]+\s*\)"
BOX = re.compile(rf"\s+bbox = {POINT} - {POINT} on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
CORNER = re.compile(r"corner (\S+)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: can't be read ({error.strerror})")


def route_violations(drc_path, log_path):
    markers = 0
    boxed = True
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            if not boxed:
                raise ReportError(f"{drc_path}:{number}: the violation above has no bbox line")
            markers += 1
            boxed = False
        elif markers and SOURCES.fullmatch(line):
            continue
        elif markers and BOX.fullmatch(line):
            boxed = True
        else:
            raise ReportError(f"{drc_path}:{number}: unparsed line {line!r}")
    if not boxed:
        raise ReportError(f"{drc_path}: the last violation has no bbox line")

    # Cross-check against the router's own count after its last iteration
    log = [line.strip() for line in read_text(log_path).splitlines()]
    if ROUTE_DONE not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.fullmatch, log) if match]
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line")
    if counts[-1] != markers:
        raise ReportError(f"{drc_path} lists {markers} violations, {log_path} ends with {counts[-1]}")
    return markers


def corner_slacks(path):
    corners = {}
    current = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        corner = CORNER.fullmatch(text)
        slack = SLACK.fullmatch(text)
        if corner:
            current = corner.group(1)
            if current in corners:
                raise ReportError(f"{path}:{number}: corner {current} appears twice")
            corners[current] = {}
        elif slack and current is not None:
            side = slack.group(1)
            try:
                value = float(slack.group(2))
            except ValueError:
                raise ReportError(f"{path}:{number}: unparsed slack {slack.group(2)!r}")
            # OpenSTA reports 1e30 where nothing is constrained
            if not math.isfinite(value) or abs(value) >= 1e29:
                raise ReportError(f"{path}:{number}: no constrained path at corner {current} ({side})")
            if side in corners[current]:
                raise ReportError(f"{path}:{number}: {side} slack appears twice at corner {current}")
            corners[current][side] = value
        else:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")

    for name in CORNERS:
        for side in ("max", "min"):
            if side not in corners.get(name, {}):
                raise ReportError(f"{path}: no {side} slack at corner {name}")
    return corners


def metric(metrics, path, key):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def figures(drc_path, route_log_path, corners_path, metrics_path):
    violations = route_violations(drc_path, route_log_path)
    corners = corner_slacks(corners_path)
    setup = min(sides["max"] for sides in corners.values())
    hold = min(sides["min"] for sides in corners.values())

    # The final report's own worst slacks must agree with the corners'
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_path}: not a metrics table")
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        reported = metric(metrics, metrics_path, key)
        if abs(reported - worst) > AGREEMENT_NS:
            raise ReportError(f"worst {name} slack {worst} ns in {corners_path} against {reported} ns in {metrics_path}")

    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    reports, logs = argv[1], argv[2]
    try:
        result = figures(os.path.join(reports, "5_route_drc.rpt"),
                         os.path.join(logs, "5_2_route.log"),
                         os.path.join(reports, "6_corner_slack.rpt"),
                         os.path.join(logs, "6_report.json"))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
