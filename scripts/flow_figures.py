#!/usr/bin/env python3
# =============================================================================
# flow_figures.py          route and slack figures of the OpenROAD flow
# =============================================================================
"""flow_figures.py ROUTE_METRICS SLACK_REPORT: the detailed router's
violations and the worst setup and hold slack at each corner, as name = value."""
import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNIT_LINE = "time unit ns"
ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def route_violations(path):
    try:
        with open(path) as file:
            metrics = json.load(file)
    except ValueError as error:
        raise ValueError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")
    count = metrics.get(ROUTE_KEY)
    if type(count) is not int or count < 0:
        raise ValueError(f"{path}: no count under {ROUTE_KEY}")
    return count


def is_rule(line, mark):
    return len(line) >= 10 and line == mark * len(line)


def section_slacks(path):
    """{title: [slack of each path]} of the report's ruled sections"""
    with open(path) as file:
        lines = file.read().splitlines()
    if not lines or lines[0].strip() != UNIT_LINE:
        raise ValueError(f"{path}: first line is not '{UNIT_LINE}'")

    sections = {}
    title = None
    for number, line in enumerate(lines, 1):
        heading = (is_rule(line, "=") and number + 1 < len(lines)
                   and is_rule(lines[number + 1], "-"))
        if heading:
            title = lines[number].strip()
            if title in sections:
                raise ValueError(f"{path}: section '{title}' twice")
            sections[title] = []
        elif "slack" in line and "(" in line:
            match = SLACK.match(line)
            if not match or title is None:
                raise ValueError(f"{path}:{number}: unparsed line '{line.strip()}'")
            text, verdict = match.groups()
            slack = float(text)
            if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
                raise ValueError(f"{path}:{number}: slack {text} marked {verdict}")

            # A violation that rounds to -0.000 is taken one step of the
            # report below zero, so that it cannot pass a minimum of zero.
            if verdict == "VIOLATED":
                slack = min(slack, -10.0 ** -len(text.split(".")[1]))
            sections[title].append(slack)
        elif line.strip() == "No paths found.":
            raise ValueError(f"{path}:{number}: no path in section '{title}'")
    return sections


def worst_slacks(path):
    """{(check, corner): worst slack in ns}"""
    sections = section_slacks(path)
    expected = {f"{corner} {check}" for corner in CORNERS for check in CHECKS}
    unknown = sorted(set(sections) - expected)
    if unknown:
        raise ValueError(f"{path}: unknown sections {unknown}")
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = sections.get(f"{corner} {check}")
            if not slacks:
                raise ValueError(f"{path}: no slack for '{corner} {check}'")
            worst[(check, corner)] = min(slacks)
    return worst


def figures(route_metrics, slack_report):
    lines = [f"route_violations = {route_violations(route_metrics)}"]
    worst = worst_slacks(slack_report)
    for corner in CORNERS:
        for check in CHECKS:
            lines.append(f"{check}_slack_{corner}_ns = {worst[(check, corner)]:.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        print(figures(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError) as error:
        sys.exit(f"flow_figures: {error}")
