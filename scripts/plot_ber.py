#!/usr/bin/env python3

import argparse
import csv
import math
import sys
from pathlib import Path

LIMIT = 1e-3
LIMIT_DBM = -60.0
# Accepted spellings of each column, after lower case and with spaces and dashes as underscores
COLUMNS = {
    "corner": ("corner",),
    "level_dbm": ("level_dbm", "level", "prf_dbm", "input_dbm", "rf_dbm"),
    "errors": ("errors", "bit_errors"),
    "bits": ("bits",),
    "upper_bound": ("upper_bound", "ber_upper", "upper", "ber_upper_bound"),
}


# SWEEP FILE

def _key(name):
    return name.strip().lower().replace(" ", "_").replace("-", "_")


def read_sweep(path):
    """Rows of the sweep as dicts of corner, level_dbm, errors, bits and upper_bound. Lines starting with # are notes."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make ber-sweep writes it")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no header")
    reader = csv.reader(lines)
    header = [_key(name) for name in next(reader)]
    where = {}
    for name, spellings in COLUMNS.items():
        found = [index for index, column in enumerate(header) if column in spellings]
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} columns for {name} among {', '.join(header)}")
        where[name] = found[0]
    rows = []
    for number, words in enumerate(reader, start=2):
        if len(words) != len(header):
            raise ValueError(f"{path}: row {number} holds {len(words)} fields, the header {len(header)}")
        try:
            row = {"corner": words[where["corner"]].strip(),
                   "level_dbm": float(words[where["level_dbm"]]),
                   "errors": _count(words[where["errors"]]),
                   "bits": _count(words[where["bits"]]),
                   "upper_bound": float(words[where["upper_bound"]])}
        except ValueError as error:
            raise ValueError(f"{path}: row {number}: {error}") from None
        _check(row, f"{path}: row {number}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def _count(word):
    value = float(word)
    if value != int(value):
        raise ValueError(f"{word} is not a count")
    return int(value)


def _check(row, where):
    if not row["corner"]:
        raise ValueError(f"{where}: no corner")
    if not math.isfinite(row["level_dbm"]):
        raise ValueError(f"{where}: level is not finite")
    if row["bits"] <= 0 or not 0 <= row["errors"] <= row["bits"]:
        raise ValueError(f"{where}: {row['errors']} errors in {row['bits']} bits")
    if not row["errors"] / row["bits"] <= row["upper_bound"] <= 1:
        raise ValueError(f"{where}: upper bound {row['upper_bound']:g} lies outside {row['errors'] / row['bits']:g} to 1")


def worst_by_level(rows):
    """{corner: [(level, errors, bits, upper bound)] rising in level}, the highest bound where a level repeats."""
    worst = {}
    for row in rows:
        key = (row["corner"], row["level_dbm"])
        if key not in worst or row["upper_bound"] > worst[key]["upper_bound"]:
            worst[key] = row
    curves = {}
    for (corner, level), row in sorted(worst.items(), key=lambda item: item[0][1]):
        curves.setdefault(corner, []).append((level, row["errors"], row["bits"], row["upper_bound"]))
    return curves


# FIGURE

def plot(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=110)
    for corner, points in curves.items():
        line, = axes.semilogy([point[0] for point in points], [point[3] for point in points], marker="v", markersize=4,
                              linewidth=0.9, label=f"{corner}, 95% upper bound")
        measured = [(point[0], point[1] / point[2]) for point in points if point[1] > 0]
        if measured:
            axes.semilogy(*zip(*measured), linestyle="none", marker="o", markersize=3.5, color=line.get_color(),
                          label=f"{corner}, errors / bits")
    axes.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(LIMIT_DBM, color="black", linestyle=":", linewidth=0.8)
    axes.annotate(f"row ber, {LIMIT:g} at {LIMIT_DBM:g} dBm", (LIMIT_DBM, LIMIT), fontsize=7, xytext=(4, 4),
                  textcoords="offset points")
    axes.set_xlabel("RF level at the match input (dBm)")
    axes.set_ylabel("bit error rate")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit error rate against input level from the BER sweep")
    parser.add_argument("csv", nargs="?", default="sims/ber_sweep.csv")
    parser.add_argument("-o", "--png", default="doc/ber.png")
    arguments = parser.parse_args(argv)
    try:
        curves = worst_by_level(read_sweep(arguments.csv))
    except (FileNotFoundError, ValueError) as error:
        print(f"plot_ber: {error}", file=sys.stderr)
        return 1
    for corner, points in curves.items():
        print(f"{corner}: " + ", ".join(f"{level:g} dBm {errors}/{bits} (bound {bound:.3g})" for level, errors, bits, bound in points))
    plot(curves, arguments.png)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
