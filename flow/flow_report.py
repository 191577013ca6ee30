#!/usr/bin/env python3
# ============================================================================
# flow_report.py : slack and violation figures from the flow's reports
# ============================================================================
"""Reads the final reports of one ORFS run of docslice_ctrl on sky130hd:

    python3 flow/flow_report.py build/flow

and prints, one a line:

    setup_slack_ns = S    worst setup slack over the slow and fast corners
    hold_slack_ns = H     worst hold slack over the slow and fast corners
    violations = N        routing DRC + antenna + final DRC violations

Slack: reports/.../6_corners.rpt, written by flow/corners.tcl in the flow's
final report step ('Corner: NAME', then 'worst slack max S' and 'worst slack
min H'); the worst over both corners must agree with the flow's own metrics
(logs/.../6_report.json) to 1 ps, and the final SDC (results/.../6_final.sdc)
must carry the 5 % derate, early 0.95 and late 1.05.

Violations: the detailed router's final report (reports/.../5_route_drc.rpt,
one 'violation type:' block each, equal to the router's count in
logs/.../5_2_route.json); nets that the antenna check after routing marks
VIOLATED (reports/.../drt_antennas.log, equal to the count it logs in
logs/.../5_2_route.log); items of the KLayout DRC (reports/.../6_drc.lyrdb).

A missing report, a line that does not parse or two counts that disagree
exit 1 with a one-line reason on stderr.
"""
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
RUN = os.path.join("sky130hd", "docslice_ctrl", "base")
DERATE = {"-early": 0.95, "-late": 1.05}
AGREE_NS = 1e-3


class ReportError(Exception):
    """A report that is missing, garbled or at odds with another."""


def read(path):
    if not os.path.isfile(path):
        raise ReportError("missing report %s" % path)
    with open(path, errors="replace") as f:
        return f.read()


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ReportError("not a number %r in %s" % (word, where))
    if not math.isfinite(value):
        raise ReportError("no finite slack (%s) in %s: nothing constrained?" % (word, where))
    return value


# ---------------------------------------------------------------- slack
def corner_slacks(text, where="6_corners.rpt"):
    """{corner: {'max': setup slack, 'min': hold slack}} for both corners."""
    slacks = {}
    corner = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = re.fullmatch(r"Corner: (\S+)", line)
        if found:
            corner = found.group(1)
            if corner not in CORNERS or corner in slacks:
                raise ReportError("corner %r unexpected or repeated in %s" % (corner, where))
            slacks[corner] = {}
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if found and corner is not None and found.group(1) not in slacks[corner]:
            slacks[corner][found.group(1)] = number(found.group(2), where)
            continue
        raise ReportError("unreadable line %d in %s: %r" % (line_number, where, line))
    for name in CORNERS:
        for side in ("max", "min"):
            if side not in slacks.get(name, {}):
                raise ReportError("no worst %s slack of corner %s in %s" % (side, name, where))
    return slacks


def worst(slacks, side):
    return min(slacks[name][side] for name in CORNERS)


def check_metrics(metrics, setup, hold, where="6_report.json"):
    """The flow's own worst slacks must match the corner report's."""
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if key not in metrics:
            raise ReportError("no %s in %s" % (key, where))
        flow = number(str(metrics[key]), where)
        if abs(flow - value) > AGREE_NS:
            raise ReportError("%s %.4f in %s, %.4f in 6_corners.rpt" % (key, flow, where, value))


def check_derate(text, where="6_final.sdc"):
    """A derate on every cell and net, early 0.95 and late 1.05."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        if len(words) != 3 or words[1] not in DERATE:
            raise ReportError("derate other than early and late on everything in %s: %r"
                              % (where, line.strip()))
        found[words[1]] = number(words[2], where)
    for option, value in DERATE.items():
        if option not in found or abs(found[option] - value) > 1e-6:
            raise ReportError("no set_timing_derate %s %.2f in %s" % (option, value, where))


# ---------------------------------------------------------------- violations
def route_violations(text, where="5_route_drc.rpt"):
    """Violation blocks of the detailed router's report; empty is none."""
    count = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace()):
            raise ReportError("unreadable line %d in %s: %r" % (line_number, where, line))
    return count


def antenna_violations(text, where="drt_antennas.log"):
    """Nets with a VIOLATED ratio in check_antennas' report; empty is none."""
    nets = set()
    net = None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "Net:" and len(words) == 2:
            net = words[1]
        elif net is not None and words[0] in ("Pin:", "Layer:", "Partial", "Required", "Cumulative"):
            if "VIOLATED" in line:
                nets.add(net)
        else:
            raise ReportError("unreadable line %d in %s: %r" % (line_number, where, line.strip()))
    return len(nets)


def logged_antenna_nets(text, where="5_2_route.log"):
    """The last net count that check_antennas logged (ANT-0002)."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not counts:
        raise ReportError("no antenna check (ANT-0002) in %s" % where)
    return int(counts[-1])


def drc_items(text, where="6_drc.lyrdb"):
    """Marker items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError("garbled %s: %s" % (where, error))
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("no report database with items in %s" % where)
    return len(items.findall("item"))


# ---------------------------------------------------------------- one run
def figures(work):
    """(setup slack, hold slack, violations) of the run under work."""
    reports = os.path.join(work, "reports", RUN)
    logs = os.path.join(work, "logs", RUN)
    results = os.path.join(work, "results", RUN)

    slacks = corner_slacks(read(os.path.join(reports, "6_corners.rpt")))
    setup, hold = worst(slacks, "max"), worst(slacks, "min")
    try:
        metrics = json.loads(read(os.path.join(logs, "6_report.json")))
        route_metrics = json.loads(read(os.path.join(logs, "5_2_route.json")))
    except json.JSONDecodeError as error:
        raise ReportError("garbled metrics: %s" % error)
    check_metrics(metrics, setup, hold)
    check_derate(read(os.path.join(results, "6_final.sdc")))

    routing = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    if route_metrics.get("detailedroute__route__drc_errors") != routing:
        raise ReportError("5_route_drc.rpt holds %d violations, 5_2_route.json says %r"
                          % (routing, route_metrics.get("detailedroute__route__drc_errors")))
    antenna = antenna_violations(read(os.path.join(reports, "drt_antennas.log")))
    logged = logged_antenna_nets(read(os.path.join(logs, "5_2_route.log")))
    if logged != antenna:
        raise ReportError("drt_antennas.log holds %d violating nets, 5_2_route.log says %d"
                          % (antenna, logged))
    final = drc_items(read(os.path.join(reports, "6_drc.lyrdb")))
    return setup, hold, routing + antenna + final


def main(argv):
    if len(argv) != 2:
        print("flow_report: usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
    except ReportError as error:
        print("flow_report: %s" % error, file=sys.stderr)
        return 1
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("violations = %d" % violations)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
