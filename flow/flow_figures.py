#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import re
import sys

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def single(text, pattern, what, path):
    """Return the one number that follows pattern in text."""
    found = re.findall(rf"^\s*{pattern}\s+{NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one '{what}' line, found {len(found)}")
    return float(found[0])


def corner_figures(path, corner):
    """Slacks and electrical violation counts from one corner's timing log."""
    text = read(path)
    if not re.search(rf"^sta: corner {corner}$", text, re.MULTILINE):
        raise ReportError(f"{path}: not a timing log of the {corner} corner")
    figures = {
        "setup": single(text, r"worst slack max", "worst slack max", path),
        "hold": single(text, r"worst slack min", "worst slack min", path),
    }
    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not setup_check:
        raise ReportError(f"{path}: no check_setup section")
    figures["constraints"] = len([line for line in setup_check.group(1).splitlines() if line.strip()])
    for kind in ("slew", "cap", "fanout"):
        count = single(text, rf"max {kind} violation count", f"max {kind} violation count", path)
        if count != int(count) or count < 0:
            raise ReportError(f"{path}: {kind} violation count {count} is not a count")
        figures[kind] = int(count)
    return figures


def route_violations(path):
    """Violations left by the last iteration of the detailed router."""
    text = read(path)
    if "Complete detail routing" not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return int(counts[-1])


def antenna_violations(path):
    """Net violations found by the antenna check."""
    text = read(path)
    found = re.findall(r"Found (\d+) net violations\.", text)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one antenna check, found {len(found)}")
    return int(found[0])


def cell_count(path):
    """Standard cells in the routed netlist, physical-only cells aside."""
    text = read(path)
    if not re.search(r"^module sequencer\b", text, re.MULTILINE):
        raise ReportError(f"{path}: no module sequencer")
    cells = re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", text, re.MULTILINE)
    if not cells:
        raise ReportError(f"{path}: no standard cells")
    return len(cells)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("slow", help="timing log of the slow corner")
    parser.add_argument("fast", help="timing log of the fast corner")
    parser.add_argument("route", help="log of the detailed routing step")
    parser.add_argument("netlist", help="routed netlist")
    args = parser.parse_args()

    try:
        slow = corner_figures(args.slow, "slow")
        fast = corner_figures(args.fast, "fast")
        drc = route_violations(args.route)
        antennas = antenna_violations(args.slow)
        cells = cell_count(args.netlist)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Electrical limits and constraint issues count at either corner
    electrical = sum(max(slow[kind], fast[kind]) for kind in ("slew", "cap", "fanout"))
    constraints = max(slow["constraints"], fast["constraints"])

    print(f"setup_slack_ns = {slow['setup']:.4f}")
    print(f"hold_slack_ns = {fast['hold']:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"electrical_violations = {electrical}")
    print(f"constraint_issues = {constraints}")
    print(f"violations = {drc + antennas + electrical + constraints}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
