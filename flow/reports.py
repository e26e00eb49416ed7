"""Figures of the OpenROAD flow of sevlume_cal, read from the flow's own reports"""

import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

DESIGN = "sevlume_cal"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
PERIOD_NS = 10000.0
DERATE = {"early": 0.95, "late": 1.05}

ROUTE_DRC_LINES = (
    re.compile(r"^\s*violation type: \S.*$"),
    re.compile(r"^\s*srcs:.*$"),
    re.compile(r"^\s*bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+\s*$"),
)


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def route_drc_markers(path):
    """Markers in the detailed router's DRC report; every line must be one of the router's three forms"""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        kind = [index for index, pattern in enumerate(ROUTE_DRC_LINES) if pattern.match(line)]
        if not kind:
            raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
        if kind[0] == 0:
            count += 1
    return count


def klayout_drc_items(path):
    """Items of KLayout's DRC report database"""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no items section")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise ReportError(f"{path}: unparsed entry <{item.tag}>")
        count += 1
    return count


def metrics(path, names):
    """Named numbers from one of the flow's JSON metric files"""
    try:
        values = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from error
    if not isinstance(values, dict):
        raise ReportError(f"{path}: not a table of metrics")
    found = {}
    for name in names:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no number for {name}")
        found[name] = value
    return found


def check_constraints(sdc_path, log_path):
    """The final SDC holds our clock and derate, and the final report loaded both corners"""
    sdc = read_text(sdc_path)
    period = re.search(r"^create_clock .*-period ([\d.]+)", sdc, re.MULTILINE)
    if period is None or abs(float(period.group(1)) - PERIOD_NS) > 1e-6:
        raise ReportError(f"{sdc_path}: no clock of {PERIOD_NS} ns")
    for side, factor in DERATE.items():
        derate = re.search(rf"^set_timing_derate -{side} ([\d.]+)\s*$", sdc, re.MULTILINE)
        if derate is None or abs(float(derate.group(1)) - factor) > 1e-6:
            raise ReportError(f"{sdc_path}: no {side} derate of {factor}")
    log = read_text(log_path)
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", log, re.MULTILINE):
            raise ReportError(f"{log_path}: the {corner} corner was not read")


def read_figures(work):
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")

    check_constraints(os.path.join(results, "6_final.sdc"), os.path.join(logs, "6_report.log"))

    markers = route_drc_markers(os.path.join(reports, "5_route_drc.rpt"))
    route = metrics(os.path.join(logs, "5_2_route.json"),
                    ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    if route["detailedroute__route__drc_errors"] != markers:
        raise ReportError(f"the router counts {route['detailedroute__route__drc_errors']} DRC errors "
                          f"but its report holds {markers} markers")
    layout = klayout_drc_items(os.path.join(reports, "6_drc.lyrdb"))
    timing = metrics(os.path.join(logs, "6_report.json"),
                     ["finish__timing__setup__ws", "finish__timing__hold__ws"])

    return {
        "route_drc": markers,
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "layout_drc": layout,
        "violations": markers + route["detailedroute__antenna__violating__nets"] + layout,
        "setup_slack_ns": timing["finish__timing__setup__ws"],
        "hold_slack_ns": timing["finish__timing__hold__ws"],
    }


def main():
    if len(sys.argv) != 2:
        print("usage: reports.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_figures(sys.argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route DRC markers: {figures['route_drc']}, antenna nets: {figures['antenna_nets']}, "
          f"KLayout DRC items: {figures['layout_drc']}")
    for name in ("violations", "setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
