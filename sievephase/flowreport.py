"""Figures of the routed controller from the flow's reports"""

import json
import math
import re

CORNERS = ("slow", "fast")
REPORTED = tuple("%s.%s" % (name, corner)
                 for name in ("setup_slack_ns", "hold_slack_ns") for corner in CORNERS) + (
    "power_mw.typical", "derate_late", "derate_early", "tdc_activity",
    "cells.standard", "cells.filler", "cells.tap")
COUNTS = ("cells.standard", "cells.filler", "cells.tap")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_AGREEMENT = 2e-3

LINE = re.compile(r"^([a-z_]+(?:\.[a-z]+)?) (\S+)$")
VIOLATIONS = "detailedroute__route__drc_errors"


class FlowReportError(ValueError):
    pass


def read_report(text):
    """Figures of the report that flow/report.tcl writes, one 'name value' line each"""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in REPORTED:
            raise FlowReportError("line %d of the timing report is not a figure: %r" % (number, line))
        name, value = match.groups()
        if name in figures:
            raise FlowReportError("the timing report gives %s twice" % name)
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowReportError("line %d of the timing report has no number: %r" % (number, line)) from None
        if not math.isfinite(figures[name]):
            raise FlowReportError("the timing report gives %s as %s" % (name, value))
        if name in COUNTS and (figures[name] < 0 or figures[name] != int(figures[name])):
            raise FlowReportError("the timing report gives %s as %s, not a count" % (name, value))
    missing = [name for name in REPORTED if name not in figures]
    if missing:
        raise FlowReportError("the timing report lacks %s" % ", ".join(missing))
    return figures


def worst(figures, name):
    """Least value of a figure over the slow and fast corners, with the corner that gives it"""
    corner = min(CORNERS, key=lambda corner: figures["%s.%s" % (name, corner)])
    return figures["%s.%s" % (name, corner)], corner


def derate_pct(late, early):
    """Derate in percent that both measured ratios apply, the smaller of the two.

    Rounded to 0.01 %, since the ratio of two summed path delays carries
    rounding in its last digits, while a derate left off the wires already
    moves the second decimal.
    """
    if late <= 0 or early <= 0:
        raise FlowReportError("derate ratios must be positive, not %g and %g" % (late, early))
    return round(min(late - 1.0, 1.0 - early) * 100.0, 2)


def route_violations(text):
    """Violations that the detailed router left, from its metrics file"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError("the route metrics are not JSON: %s" % error) from None
    value = metrics.get(VIOLATIONS) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError("the route metrics give no count %s" % VIOLATIONS)
    return value


def flow_slacks(text):
    """The flow's own worst setup and hold slack in ns, from its final metrics"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError("the final metrics are not JSON: %s" % error) from None
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError("the final metrics give no %s" % key)
        slacks.append(value / 1000.0)
    return tuple(slacks)


def power_groups(text):
    """Power by group in mW from the JSON of report_power, with its total.

    Each group must give a finite total of at least zero, and the groups must
    add up to the total within the report's rounding.
    """
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError("the power report is not JSON: %s" % error) from None
    if not isinstance(report, dict):
        raise FlowReportError("the power report is not a table of groups")
    groups = {}
    for group in POWER_GROUPS + ("Total",):
        entry = report.get(group)
        value = entry.get("total") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FlowReportError("the power report gives no total for %s" % group)
        groups[group.lower()] = value * 1e3
    summed = sum(groups[group.lower()] for group in POWER_GROUPS)
    if abs(summed - groups["total"]) > POWER_AGREEMENT * max(groups["total"], 1e-6):
        raise FlowReportError("the power groups add up to %.6g mW, the report's total is %.6g mW"
                              % (summed, groups["total"]))
    return groups
