#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA's end-point summary: required, actual and slack, then (MET) or (VIOLATED).
NUMBER = r"(-?\d+(?:\.\d+)?)"
SUMMARY_ROW = re.compile(rf"\s{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# Summaries print four decimals, so a slack may differ from required less actual by rounding only.
ROUNDING_NS = 2e-4


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, in ns, from the summaries ahead of the 'paths' line."""
    found = {}
    corner = check = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped == "paths":
            break
        if stripped.startswith("corner "):
            corner = stripped.split(maxsplit=1)[1]
            if corner not in corners:
                raise ReportError(f"line {number}: unexpected corner {corner!r}")
            check = None
            continue
        group = GROUP.match(stripped)
        if group:
            check = "setup" if group.group(1) == "max_delay/setup" else "hold"
            continue
        row = SUMMARY_ROW.search(line)
        if not row:
            continue
        if corner is None or check is None:
            raise ReportError(f"line {number}: slack row outside a corner's setup or hold summary")
        required, actual, slack = (float(value) for value in row.group(1, 2, 3))
        expected = required - actual if check == "setup" else actual - required
        if abs(slack - expected) > ROUNDING_NS:
            raise ReportError(f"line {number}: slack {slack} does not match required {required} and actual {actual}")
        if (slack < 0) != (row.group(4) == "VIOLATED"):
            raise ReportError(f"line {number}: slack {slack} marked {row.group(4)}")
        key = (corner, check)
        found[key] = min(slack, found.get(key, slack))
    else:
        raise ReportError("no 'paths' line: the timing script did not finish its summaries")

    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise ReportError(f"no {check} slack at corner {corner}")
    return found


def worst(slacks):
    """Worst setup and worst hold slack over the corners."""
    setup = min(slack for (corner, check), slack in slacks.items() if check == "setup")
    hold = min(slack for (corner, check), slack in slacks.items() if check == "hold")
    return setup, hold


def antenna_violations(text):
    counts = ANTENNA.findall(text)
    if not counts:
        raise ReportError("no antenna check result (ANT-0002)")
    return int(counts[-1])


def routing_violations(report, route_log):
    """Violations left by detailed routing: the DRC report's entries, which the router's last count must equal."""
    entries = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"DRC report line {number}: unexpected {line.strip()!r}")

    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ReportError("no violation count (DRT-0199) in the routing log")
    if int(counts[-1]) != entries:
        raise ReportError(f"the routing log counts {counts[-1]} violations and the DRC report holds {entries}")
    return entries


def figures(timing, drc, route_log, corners=CORNERS):
    timing_text = read(timing)
    slacks = corner_slacks(timing_text, corners)
    violations = routing_violations(read(drc), read(route_log)) + antenna_violations(timing_text)
    return slacks, violations


def main():
    parser = argparse.ArgumentParser(description="worst slack and violation count of the routed petwake_ctrl")
    parser.add_argument("--timing", required=True, help="log of flow/figures.tcl")
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    args = parser.parse_args()

    try:
        slacks, violations = figures(args.timing, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
