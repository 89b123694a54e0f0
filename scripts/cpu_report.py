#!/usr/bin/env python3
"""Print the CPU seconds of every ngspice run under a folder, from ngspice's own accounting, and their sum."""

import argparse
import re
import sys
from pathlib import Path

# ngspice times its analyses with the process's CPU clock; .options acct prints the total at exit.
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


def cpu_seconds(log):
    """CPU seconds of one run: the last accounting line of its log."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = ANALYSIS.match(line.strip())
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise ValueError(f"{log}: unreadable accounting line {line.strip()!r}") from None
    if found is None:
        raise ValueError(f"{log}: no 'Total analysis time' line (the deck needs .options acct, or the run died)")
    if found < 0:
        raise ValueError(f"{log}: negative CPU time {found}")
    return found


def runs_ngspice(log):
    """True where the command beside a log ran ngspice; other tools' logs (a fault's signoff run) are not runs."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise ValueError(f"{log}: no {command.name} beside it, so its tool is unknown")
    return "ngspice" in command.read_text().split()


def report(root):
    logs = sorted(log for log in root.rglob("run.log") if runs_ngspice(log))
    if not logs:
        raise ValueError(f"no ngspice run.log under {root}")
    rows = [(str(log.parent.relative_to(root)), cpu_seconds(log)) for log in logs]
    return rows, sum(seconds for _, seconds in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="folder that holds the runs, such as build/signoff")
    args = parser.parse_args(argv)
    try:
        rows, total = report(args.root)
    except ValueError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in rows)
    for name, seconds in rows:
        print(f"{name:<{width}}  {seconds:9.1f} s")
    print(f"{'sum of ' + str(len(rows)) + ' runs':<{width}}  {total:9.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
