"""Figures of the logic top's ORFS run (the sequencer and the trim decoder), read from the reports of
its finish stage.

Slack comes from 6_finish_corners.rpt, which the finish stage writes after extraction of the routed
layout (flow/corner_report.tcl, the POST_FINAL_REPORT_TCL hook): each path group's worst slack, one
corner at a time. The worse of the two corners must equal the flow's own worst slack in its metrics
(6_report.json, finish__timing__setup__ws and finish__timing__hold__ws). Route violations are the
records of the detailed router's DRC report (5_route_drc.rpt), which must equal the last count in the
router's log (5_2_route.log). Any file that is missing or a line that does not parse stops the script
with exit status 1 before a figure is printed.
"""

import json
import re
import sys
from pathlib import Path

DESIGN = "gulvo_logic"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the corner report prints three decimals; the metrics keep more
AGREEMENT_NS = 0.002

SECTION = re.compile(r"^=== (setup|hold) (\w+)$")
TABLE_HEADER = re.compile(r"^Group\s+Slack$")
RULE = re.compile(r"^-+$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")

VIOLATION = re.compile(r"^\s*violation type: (.*)$")
SOURCES = re.compile(r"^\s*srcs: (.*)$")
COMMENT = re.compile(r"^\s*(comment|congestion information): (.*)$")
LOCATION = re.compile(r"^\s*bbox = \(\s*(\S+),\s*(\S+)\s*\)\s*-\s*\(\s*(\S+),\s*(\S+)\s*\) on Layer (\S+)$")

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text()


def parse_corner_report(text):
    """Worst slack in ns for each (check, corner), the least over the path groups."""
    slack = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        heading = SECTION.match(line)
        if heading:
            section = (heading.group(1), heading.group(2))
            if section in slack:
                raise ReportError(f"line {number}: section '{line}' repeated")
            slack[section] = None
            continue
        if section is None:
            raise ReportError(f"line {number}: text before the first section: {line!r}")
        if TABLE_HEADER.match(line) or RULE.match(line):
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise ReportError(f"line {number}: unparsed line: {line!r}")
        value = float(row.group(2))
        slack[section] = value if slack[section] is None else min(slack[section], value)

    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"no {check} section for the {corner} corner")
            if slack[(check, corner)] is None:
                raise ReportError(f"the {check} section of the {corner} corner has no path group")
    return slack


def parse_metrics(text):
    """The flow's worst setup and hold slack over all corners, in ns."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics are not JSON: {error}") from None
    figures = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"metrics have no number under {key}")
        figures[check] = float(value)
    return figures


def count_drc_records(text):
    """Violations in a detailed-route DRC report, each a type, its sources, an optional comment and a box."""
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    count = 0
    index = 0
    while index < len(lines):
        number, line = lines[index]
        if not VIOLATION.match(line):
            raise ReportError(f"line {number}: expected a violation type: {line!r}")
        index += 1
        if index >= len(lines) or not SOURCES.match(lines[index][1]):
            raise ReportError(f"line {number}: violation without its sources")
        index += 1
        if index < len(lines) and COMMENT.match(lines[index][1]):
            index += 1
        if index >= len(lines) or not LOCATION.match(lines[index][1]):
            raise ReportError(f"line {number}: violation without its location")
        for corner in LOCATION.match(lines[index][1]).groups()[:4]:
            try:
                float(corner)
            except ValueError:
                raise ReportError(f"line {lines[index][0]}: unparsed box: {lines[index][1]!r}") from None
        index += 1
        count += 1
    return count


def router_count(text):
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise ReportError("the router's log has no violation count")
    return int(counts[-1])


def figures(work):
    work = Path(work)
    reports = work / f"reports/ihp-sg13g2/{DESIGN}/base"
    logs = work / f"logs/ihp-sg13g2/{DESIGN}/base"

    slack = parse_corner_report(read_text(reports / "6_finish_corners.rpt"))
    metrics = parse_metrics(read_text(logs / "6_report.json"))
    violations = count_drc_records(read_text(reports / "5_route_drc.rpt"))
    logged = router_count(read_text(logs / "5_2_route.log"))

    result = {}
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[(check, corner)]
        worst = min(slack[(check, corner)] for corner in CORNERS)
        if abs(worst - metrics[check]) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {worst} ns over the corners, {metrics[check]} ns in the metrics")
        result[f"{check}_slack_ns"] = worst
    if violations != logged:
        raise ReportError(f"{violations} violations in the DRC report, {logged} in the router's log")
    result["route_violations"] = violations
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except (ReportError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
