"""Slack and routing figures of the sequencer's OpenROAD flow."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE = pathlib.Path("sky130hd") / "keastep_seq" / "base"
CORNERS = ("slow", "fast")
DELAYS = {"max": "setup", "min": "hold"}
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
METRIC_TOLERANCE_NS = 0.002

SECTION = re.compile(r"^finish report_checks -path_delay (max|min) -corner (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION_TYPE = re.compile(r"^violation type: \S.*$")
VIOLATION_SOURCES = re.compile(r"^\tsrcs:( \S+)*$")
VIOLATION_BOX = re.compile(r"^\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)\s*$", re.M)


class FlowError(Exception):
    """A flow run whose reports cannot give a figure."""


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def path_slack(lines, corner, delay):
    """Slack of one path of report_checks, checked against its section."""
    text = "\n".join(lines)
    if f"Corner: {corner}" not in lines:
        raise FlowError(f"a {delay} path in the {corner} section names no corner {corner}")
    if f"Path Type: {delay}" not in lines:
        raise FlowError(f"a path in the {delay} section of {corner} is not of type {delay}")
    slacks = [SLACK.match(line) for line in lines if "slack (" in line]
    if len(slacks) != 1 or slacks[0] is None:
        raise FlowError(f"a {delay} path of {corner} has no readable slack line:\n{text[:400]}")
    return float(slacks[0].group(1))


def corner_slacks(text):
    """Worst slack of each (corner, delay) section of the corner report."""
    headers = list(SECTION.finditer(text))
    worst = {}
    for index, header in enumerate(headers):
        delay, corner = header.groups()
        if (corner, delay) in worst:
            raise FlowError(f"the {delay} section of {corner} appears twice")
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        body = text[header.end():end].splitlines()

        # Split the section into paths, each from its Startpoint line
        starts = [number for number, line in enumerate(body) if line.startswith("Startpoint:")]
        if not starts:
            raise FlowError(f"the {delay} section of {corner} holds no path")
        paths = [body[start:stop] for start, stop in zip(starts, starts[1:] + [len(body)])]
        worst[(corner, delay)] = min(path_slack(path, corner, delay) for path in paths)

    missing = [f"{delay} of {corner}" for corner in CORNERS for delay in DELAYS if (corner, delay) not in worst]
    if missing:
        raise FlowError(f"the corner report lacks {', '.join(missing)}")
    return worst


def route_violations(report, log):
    """Violations left by detailed routing, from its report and its log."""
    finished = list(ROUTE_DONE.finditer(log))
    if not finished:
        raise FlowError("detailed routing never completed in its log")
    counts = [match for match in ROUTE_COUNT.finditer(log) if match.start() < finished[-1].start()]
    if not counts:
        raise FlowError("the routing log gives no violation count")
    expected = int(counts[-1].group(1))

    # Read each violation as its three lines
    lines = report.splitlines()
    if len(lines) % 3:
        raise FlowError(f"the routing report has {len(lines)} lines, not whole violations of three")
    for number in range(0, len(lines), 3):
        entry = lines[number:number + 3]
        patterns = (VIOLATION_TYPE, VIOLATION_SOURCES, VIOLATION_BOX)
        if not all(pattern.match(line) for pattern, line in zip(patterns, entry)):
            raise FlowError(f"unreadable violation at line {number + 1} of the routing report: {entry}")
    found = len(lines) // 3
    if found != expected:
        raise FlowError(f"the routing report lists {found} violations, its log counts {expected}")
    return found


def check_derates(sdc):
    """Require the 5% early and late derates in the flow's final constraints."""
    values = {"-early": [], "-late": []}
    for options, value in DERATE.findall(sdc):
        for side in values:
            if side in options.split():
                values[side].append(float(value))
    if not values["-early"] or not values["-late"]:
        raise FlowError("the final SDC sets no early or no late derate")
    if max(values["-early"]) > EARLY_DERATE + 1e-9 or min(values["-late"]) < LATE_DERATE - 1e-9:
        raise FlowError(f"the final SDC derates by {values}, less than 5% early and late")


def check_metrics(metrics, worst):
    """Compare the flow's own worst slacks with those of the corner report."""
    for delay, check in DELAYS.items():
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"the final metrics have no {key}")
        try:
            value = float(metrics[key])
        except (TypeError, ValueError):
            raise FlowError(f"the final metrics give {key} = {metrics[key]!r}") from None
        if abs(value - worst[delay]) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{key} is {value:.4f} ns, but the corner report's worst is {worst[delay]:.4f} ns")


def measure(work):
    """Figures of a finished flow run in the folder work."""
    work = pathlib.Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE

    gds = results / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"no finished layout at {gds}")
    check_derates(read(results / "6_final.sdc"))

    slacks = corner_slacks(read(reports / "6_finish_corners.rpt"))
    for corner in CORNERS:
        progress(f"{corner} corner: setup slack {slacks[(corner, 'max')]:.3f} ns, hold slack {slacks[(corner, 'min')]:.3f} ns")
    worst = {delay: min(slacks[(corner, delay)] for corner in CORNERS) for delay in DELAYS}

    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    check_metrics(metrics, worst)

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    return {"setup_slack_ns": worst["max"], "hold_slack_ns": worst["min"], "route_violations": violations}


def run_flow(work, script=RUN_SCRIPT):
    """Run the flow into work, with its output on stderr."""
    progress(f"running {script} into {work}")
    with subprocess.Popen([str(script), str(work)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as child:
        for line in child.stdout:
            sys.stderr.write(line)
    if child.returncode != 0:
        raise FlowError(f"the flow failed with exit code {child.returncode}")


def main(argv=None, script=RUN_SCRIPT):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", metavar="WORK", help="read a finished run instead of running the flow")
    options = parser.parse_args(argv)
    try:
        if options.read:
            work = pathlib.Path(options.read)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set, so the flow has no run folder")
            work = pathlib.Path(folder) / "flow"
            run_flow(work, script)
        figures = measure(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
