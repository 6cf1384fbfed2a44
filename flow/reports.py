import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


# the minimal deck's global density and coverage rules are left to the chip's
# fill, because the flow's own fill draws no Activ or GatPoly
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

DRV_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

ROUTE_DRC_LINE = re.compile(
    r"violation type: .+"
    r"|\tsrcs: .*"
    r"|\tbbox = \([-\d., ]+\) - \([-\d., ]+\) on Layer \S+"
)

ANTENNA_LINE = re.compile(
    r"Net: \S+"
    r"| +Pin: +\S+ \(\S+\)"
    r"| +Layer: \S+"
    r"| +(Partial|Cumulative) area ratio: +[\d.]+"
    r"| +Required ratio: +[\d.]+ \([A-Za-z ]+\) *(\(VIOLATED\))? *"
)


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def last_count(log, pattern, what):
    counts = re.findall(pattern, log, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} count in the log")
    return int(counts[-1])


def route_drc_count(report, log):
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if not ROUTE_DRC_LINE.fullmatch(line):
            raise ReportError(f"route DRC report line {number}: {line!r}")
        if line.startswith("violation type:"):
            count += 1

    # an empty report also stands for a truncated one, so the router's own
    # last count must agree with it
    logged = last_count(log, r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$",
                        "router violation")
    if logged != count:
        raise ReportError(f"route DRC report holds {count} violations, the log {logged}")
    return count


def antenna_count(report, log):
    nets = set()
    net = None
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if not ANTENNA_LINE.fullmatch(line):
            raise ReportError(f"antenna report line {number}: {line!r}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif "(VIOLATED)" in line:
            if net is None:
                raise ReportError(f"antenna report line {number}: violation outside a net")
            nets.add(net)

    logged = last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                        "antenna net")
    if logged != len(nets):
        raise ReportError(f"antenna report holds {len(nets)} nets, the log {logged}")
    return len(nets)


def drv_count(metrics):
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics: {error}") from None
    total = 0
    for key in DRV_METRICS:
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"metrics: {key} is {value!r}")
        total += value
    return total


def layout_drc_count(database):
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise ReportError(f"layout DRC database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("layout DRC database has no items")
    count = 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError("layout DRC item without a rule")
        if rule not in DENSITY_RULES:
            count += 1
    return count


def corner_slacks(report):
    annotation = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$",
                            report, re.MULTILINE)
    found = {kind: int(count) for count, kind in annotation}
    if len(annotation) != 2 or len(found) != 2:
        raise ReportError("no parasitic annotation summary")
    if found["partially unannotated"]:
        raise ReportError(f"{found['partially unannotated']} partially unannotated drivers")

    # the tree builder's dummy loads drive nothing, so they alone may lack parasitics
    listed = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", report, re.MULTILINE)
    drivers = listed.group(1).split() if listed else []
    if len(drivers) != found["unannotated"]:
        raise ReportError("unannotated drivers are not all listed")
    loaded = [driver for driver in drivers if not re.fullmatch(r"clkload\d+/\S+", driver)]
    if loaded:
        raise ReportError(f"unannotated drivers: {' '.join(loaded)}")

    slacks = {}
    for line in report.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) in slacks:
            raise ReportError(f"slack line {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    if set(slacks) != {"max", "min"}:
        raise ReportError("setup or hold slack missing")
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    if not reports:
        raise ReportError("no corner reports")
    pairs = [corner_slacks(report) for report in reports]
    setup = min(pair[0] for pair in pairs)
    hold = min(pair[1] for pair in pairs)
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ReportError("slack is not finite")
    return setup, hold


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("slack", nargs="+", help="one timing report for each corner")
    arguments = parser.parse_args()
    reports = Path(arguments.reports)
    logs = Path(arguments.logs)

    try:
        route_log = read(logs / "5_2_route.log")
        violations = (
            route_drc_count(read(reports / "5_route_drc.rpt"), route_log)
            + antenna_count(read(reports / "drt_antennas.log"), route_log)
            + drv_count(read(logs / "6_report.json"))
            + layout_drc_count(read(reports / "6_drc.lyrdb"))
        )
        setup, hold = worst_slacks([read(path) for path in arguments.slack])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
