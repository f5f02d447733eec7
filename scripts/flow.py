#!/usr/bin/env python3
"""Runs the modulator through the kit's stock OpenROAD flow and prints its routing and timing figures."""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys

PLATFORM = "ihp-sg13g2"
DESIGN = "pwm_mod"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The corner report holds four digits, the metrics six
METRIC_TOLERANCE_NS = 1e-3

PROJECT_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_CONFIG = os.path.join(PROJECT_ROOT, "flow", DESIGN, "config.mk")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# DETAILED-ROUTE DRC REPORT
# Each violation is three lines: its type, its sources and its box. A clean route leaves the file empty.
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+"),
)


def parse_route_drc(text):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) % len(DRC_LINES):
        raise FlowError(f"route DRC report has {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % len(DRC_LINES)].fullmatch(line):
            raise FlowError(f"route DRC report, unexpected line: {line!r}")
    return len(lines) // len(DRC_LINES)


# CORNER SLACK REPORT
# "corner NAME CHECK" followed by OpenSTA's slack_only table, one row for each path group
def parse_corner_slack(text):
    slacks = {}
    key = None
    rows = 0

    def close_section():
        if key is not None and rows == 0:
            raise FlowError(f"corner slack report: no path group under corner {key[0]} {key[1]}")

    for line in text.splitlines():
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if fields[0] == "corner":
            close_section()
            if len(fields) != 3 or fields[2] not in CHECKS:
                raise FlowError(f"corner slack report, unexpected line: {line!r}")
            key = (fields[1], fields[2])
            if key in slacks:
                raise FlowError(f"corner slack report: corner {key[0]} {key[1]} twice")
            slacks[key] = math.inf
            rows = 0
        elif fields == ["Group", "Slack"] and key is not None:
            continue
        elif key is not None and len(fields) >= 2:
            try:
                slack = float(fields[-1])
            except ValueError:
                raise FlowError(f"corner slack report, not a slack: {line!r}") from None
            if not math.isfinite(slack):
                raise FlowError(f"corner slack report, not a finite slack: {line!r}")
            slacks[key] = min(slacks[key], slack)
            rows += 1
        else:
            raise FlowError(f"corner slack report, unexpected line: {line!r}")
    close_section()
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report has no {check} slack at {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


# METRICS
def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number {key}")
    return value


# FIGURES
def flow_figures(work_dir):
    logs = os.path.join(work_dir, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work_dir, "reports", PLATFORM, DESIGN, VARIANT)

    violations = parse_route_drc(read_text(os.path.join(reports, "5_route_drc.rpt")))
    counted = read_metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    if counted != violations:
        raise FlowError(f"route DRC report lists {violations} violations, the route metrics {counted}")

    slacks = parse_corner_slack(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    figures = {"route_violations": violations}
    for check in CHECKS:
        worst = worst_slack(slacks, check)
        metric = read_metric(os.path.join(logs, "6_report.json"), f"finish__timing__{check}__ws")
        if abs(worst - metric) > METRIC_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {worst} ns over the corners, {metric} ns in the final metrics")
        figures[f"{check}_slack_ns"] = worst
    return figures


# FLOW RUN
def run_flow(work_dir, cores, minutes):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work_dir, folder, PLATFORM, DESIGN), ignore_errors=True)
    os.makedirs(work_dir, exist_ok=True)

    # Yosys keeps a history under the home folder and OpenROAD's image writer a runtime folder under /tmp
    environment = dict(os.environ, FLOW_HOME=flow_home)
    # Started under `make -j` (make test), the flow's make would inherit its job server and run
    # steps out of order ("No rule to make target 2_1_floorplan.sdc"), so it starts clean.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    for name in ("XDG_RUNTIME_DIR", "XDG_STATE_HOME", "XDG_CACHE_HOME", "XDG_CONFIG_HOME"):
        environment[name] = os.path.join(work_dir, "user", name.lower())
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work_dir}", f"NUM_CORES={cores}", "finish"]
    log_path = os.path.join(work_dir, "flow.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work_dir, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow did not finish within {minutes} minutes, log {log_path}") from None
    if status != 0:
        with open(log_path) as log:
            sys.stderr.writelines(log.readlines()[-30:])
        raise FlowError(f"flow stopped with status {status}, log {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(PROJECT_ROOT, "build", "flow"), help="flow work folder")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--minutes", type=float, default=12, help="time-out of the whole flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    arguments = parser.parse_args()
    work_dir = os.path.abspath(arguments.work)

    try:
        if not arguments.reports_only:
            run_flow(work_dir, arguments.cores, arguments.minutes)
        figures = flow_figures(work_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
