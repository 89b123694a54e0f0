#!/usr/bin/env python3

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "plots" / "if_sweep.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")
IF_MHZ = tuple(range(10, 100, 5))
LIMIT_DB = 34.0
BAND_MHZ = (32.0, 88.0)
BENCH_MHZ = (30, 60, 90)
POINT = re.compile(r"point if_mhz=(\S+) gain_db=(\S+) vin_uv=(\S+) vout_mv=(\S+)\s*$")


# DECK

def compose(deck, header, ifcore, corner):
    """The run deck: title, the corner's header, the extracted ifcore, then the plot deck with the kit's cells."""
    body = deck.split("\n", 1)[1]
    body = spice_run.replace_line(body, ".include sg13g2_stdcell.spice", f'.include "{spice_run.STDCELLS}"')
    return f"* if_sweep at {corner}\n{header}.include \"{Path(ifcore).resolve()}\"\n{body}"


# LOG

def points(text):
    """[(IF in MHz, gain in dB, sampler input in uV, IF4 in mV)] of a log, one for each IF of the deck."""
    spice_run.check_log(text)
    found = []
    for line in text.split("\n"):
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise ValueError(f"unparsed point line: {line.strip()}")
        values = tuple(float(word) for word in match.groups())
        if not all(map(math.isfinite, values)):
            raise ValueError(f"a point is not finite: {line.strip()}")
        found.append(values)
    got = [round(point[0]) for point in found]
    if got != list(IF_MHZ):
        raise ValueError(f"the log gives IFs {got}, not {list(IF_MHZ)}")
    for frequency, gain, vin_uv, vout_mv in found:
        if vin_uv <= 0 or vout_mv <= 0:
            raise ValueError(f"no tone at {frequency:g} MHz IF")
        if abs(20 * math.log10(vout_mv * 1e3 / vin_uv) - gain) > 0.05:
            raise ValueError(f"the gain at {frequency:g} MHz does not follow from its levels")
    return found


def bench_points(text):
    """[(IF in MHz, gain in dB)] of the if_gain bench's log at 30, 60 and 90 MHz."""
    spice_run.check_log(text)
    return [(frequency, spice_run.log_value(text, f"gain_{frequency}_db")) for frequency in BENCH_MHZ]


def least_in_band(found, band=BAND_MHZ):
    """(gain in dB, IF in MHz) of the lowest gain among the points inside the band."""
    inside = [(gain, frequency) for frequency, gain, *_ in found if band[0] <= frequency <= band[1]]
    if not inside:
        raise ValueError(f"no point within {band[0]:g} to {band[1]:g} MHz")
    return min(inside)


# RUNS

def simulate(corner, runs, ifcore, out):
    header = spice_run.corner_header(Path(runs) / "spec" / "drift" / corner / "run.sp")
    deck = compose(DECK.read_text(), header, ifcore, corner)
    text = spice_run.run(deck, Path(out) / corner, spice_run.init_folder(runs))
    return corner, text


def write_csv(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["if_mhz", "gain_db", "vin_uv", "vout_mv"])
        writer.writerows(found)


# FIGURE

def plot(curves, bench, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner, found in curves.items():
        line, = axes.plot([point[0] for point in found], [point[1] for point in found], marker="o", markersize=3,
                          linewidth=1.0, label=f"{corner}, 18 tones at -72 dBm")
        if corner in bench:
            axes.plot(*zip(*bench[corner]), linestyle="none", marker="s", markersize=5, markerfacecolor="none",
                      color=line.get_color(), label=f"{corner}, if_gain bench, 3 tones at -60 dBm")
    axes.axhline(LIMIT_DB, color="black", linestyle="--", linewidth=0.8, label=f"row if_gain, {LIMIT_DB:g} dB")
    axes.axvspan(*BAND_MHZ, color="0.92", zorder=0)
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("gain, sampler input to IF4 (dB)")
    axes.set_xlim(5, 100)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IF gain against IF at the corners, on the extracted core")
    parser.add_argument("--runs", default="build/plots/drift", help="signoff sim output whose drift run folders hold each corner's header")
    parser.add_argument("--ifcore", default="build/plots/extract/ifcore.spice", help="ifcore from signoff extract")
    parser.add_argument("--bench", default="build/plots/if_gain", help="signoff sim if_gain output at the same corners")
    parser.add_argument("--out", default="build/plots/if_sweep")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--plot-only", action="store_true", help="plot the logs of an earlier run")
    parser.add_argument("-o", "--png", default="doc/if_gain.png")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")

    if arguments.plot_only:
        logs = {corner: (Path(arguments.out) / corner / "run.log").read_text() for corner in corners}
    else:
        if not Path(arguments.ifcore).is_file():
            raise SystemExit(f"{arguments.ifcore} is missing; signoff extract writes it")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            logs = dict(pool.map(lambda corner: simulate(corner, arguments.runs, arguments.ifcore, arguments.out), corners))

    curves, bench = {}, {}
    for corner in corners:
        bench_log = Path(arguments.bench) / "spec" / "if_gain" / corner / "run.log"
        if not bench_log.is_file():
            raise SystemExit(f"{bench_log} is missing; signoff sim if_gain writes it")
        bench[corner] = bench_points(bench_log.read_text())
        curves[corner] = points(logs[corner])
        write_csv(Path(arguments.out) / f"{corner}.csv", curves[corner])
        gain, frequency = least_in_band(curves[corner])
        print(f"{corner}: least gain {gain:.2f} dB at {frequency:g} MHz within {BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz; "
              + ", ".join(f"{point[1]:.2f} dB at {point[0]:g}" for point in curves[corner] if point[0] in BENCH_MHZ)
              + "; bench " + ", ".join(f"{gain:.2f} dB at {frequency:g}" for frequency, gain in bench[corner]))
    plot(curves, bench, arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    sys.exit(main())
