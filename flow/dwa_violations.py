#!/usr/bin/env python3
import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def last_count(text, pattern, name):
    counts = re.findall(pattern, text)
    if not counts:
        raise ReportError(f"no count of {name} in its log")
    return int(counts[-1])


def route_violations(log):
    return last_count(log, r"Number of violations = (\d+)\.", "detailed routing violations")


def antenna_violations(log):
    return last_count(log, r"Found (\d+) net violations\.", "antenna violations")


def klayout_violations(report):
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise ReportError(f"unread KLayout report: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("the KLayout report has no item list")
    return len(root.findall("items/item"))


def magic_violations(log):
    counts = re.findall(r"^magic drc errors (\d+)$", log, re.M)
    if len(counts) != 1:
        raise ReportError("no single Magic DRC count in its log")
    return int(counts[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("route_log", type=Path, help="log of the ORFS detailed routing step")
    parser.add_argument("klayout_report", type=Path, help="KLayout DRC report database")
    parser.add_argument("magic_log", type=Path, help="log of flow/dwa_drc.tcl")
    arguments = parser.parse_args()

    try:
        route_log = arguments.route_log.read_text()
        counts = {
            "routing": route_violations(route_log),
            "antenna": antenna_violations(route_log),
            "KLayout DRC": klayout_violations(arguments.klayout_report.read_text()),
            "Magic DRC": magic_violations(arguments.magic_log.read_text()),
        }
    except (ReportError, OSError) as error:
        sys.exit(f"dwa_violations: {error}")

    print(", ".join(f"{name} {count}" for name, count in counts.items()))
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    main()
