"""Slack and violations of the counter's routed layout, read from the OpenROAD flow's reports."""

import math
import os
import re

from .wrdata import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNTIMED_NS = 1e20   # OpenSTA's slack where no path is timed

SLACK_LINE = re.compile(r"(\w+) (setup|hold) (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def corner_slacks(text):
    """Slack in ns for each (corner, check) of a report written by flow/slack.tcl."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"slack report line {number} not understood: {line.strip()!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"slack report line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise MeasureError(f"no {check} path timed at corner {corner}")
        if (corner, check) in slacks:
            raise MeasureError(f"{check} slack at corner {corner} given twice")
        slacks[corner, check] = slack
    return slacks


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, each of which must be in the report."""
    slacks = corner_slacks(text)
    worst = {}
    for check in CHECKS:
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise MeasureError(f"no {check} slack for corner {', '.join(missing)}")
        worst[check] = min(slacks[corner, check] for corner in corners)
    return worst["setup"], worst["hold"]


def route_violations(text):
    """DRC violations left by the detailed router's last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise MeasureError("the route log gives no violation count")
    if ROUTE_DONE not in text[text.rfind("DRT-0199"):]:
        raise MeasureError("the route log does not reach the end of detailed routing")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rule at the check after detailed routing."""
    counts = ANTENNA_COUNT.findall(text)
    if not counts:
        raise MeasureError("the route log gives no antenna check")
    return int(counts[-1])


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def figures(reports, logs, corners=CORNERS):
    """setup_slack_ns, hold_slack_ns and violations from the flow's report and log folders."""
    setup, hold = worst_slacks(_read(os.path.join(reports, "6_corner_slack.rpt")), corners)
    route_log = _read(os.path.join(logs, "5_2_route.log"))
    violations = route_violations(route_log) + antenna_violations(route_log)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}
