#!/usr/bin/env python3

import argparse
import shutil
import sys
from pathlib import Path

import spice_run

CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP = "dc temp 85 -40 -5"
TEMPERATURES = tuple(range(-40, 90, 5))


# DECK

def wave_deck(deck, waves):
    """The drift run deck with the temperature sweep of vref written to waves."""
    return spice_run.insert_after(deck, SWEEP, ["set wr_singlescale", "set wr_vecnames",
                                               f"wrdata {Path(waves).resolve()} v(vref)"])


# SWEEP

def curve(waves):
    """(temperatures in C, vref in V), rising in temperature, checked against the sweep of the deck."""
    pairs = sorted(zip(waves["temp-sweep"], waves["v(vref)"]))
    temperatures = [temperature for temperature, _ in pairs]
    if [round(temperature) for temperature in temperatures] != list(TEMPERATURES):
        raise ValueError(f"the sweep holds {len(pairs)} temperatures, not -40 to 85 C in 5 C steps")
    return temperatures, [value for _, value in pairs]


def box_ppm(temperatures, values):
    """Box-method drift in ppm/C: the spread of vref over its mean and the temperature span."""
    mean = sum(values) / len(values)
    if mean <= 0:
        raise ValueError("vref is not positive")
    return (max(values) - min(values)) / (mean * (max(temperatures) - min(temperatures))) * 1e6


# FIGURE

def plot(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=110)
    for corner, (temperatures, values) in curves.items():
        axes.plot(temperatures, [value * 1e3 for value in values], marker="o", markersize=2.5,
                  label=f"{corner}, {box_ppm(temperatures, values):.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="vref against temperature at the corners, from copies of signoff's drift runs")
    parser.add_argument("--runs", default="build/plots/drift", help="signoff sim drift output, run without mismatch samples")
    parser.add_argument("--out", default="build/plots/vref")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--plot-only", action="store_true", help="plot the sweeps of an earlier run")
    parser.add_argument("-o", "--png", default="doc/vref_temperature.png")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)

    curves = {}
    for corner in arguments.corners.split(","):
        run, folder = runs / "spec" / "drift" / corner, out / corner
        if not arguments.plot_only:
            if not (run / "run.sp").is_file():
                raise SystemExit(f"{run}/run.sp is missing; signoff sim drift --samples 0 writes it")
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            shutil.copy(run / "cells.spice", folder)
            spice_run.run(wave_deck((run / "run.sp").read_text(), folder / "waves.txt"), folder, spice_run.init_folder(runs), name="waves")
        text = (folder / "waves.log").read_text()
        spice_run.check_log(text, folder / "waves.log")
        curves[corner] = curve(spice_run.read_wrdata(folder / "waves.txt", ("temp-sweep", "v(vref)")))
        drift = box_ppm(*curves[corner])
        logged = spice_run.log_value(text, "tc_ppm")
        if abs(drift - logged) > 0.01 * logged + 0.05:
            raise SystemExit(f"{corner}: the sweep gives {drift:.2f} ppm/C where the deck measured {logged:.2f}")
        temperatures, values = curves[corner]
        print(f"{corner}: {drift:.2f} ppm/C (deck {logged:.2f}), vref {min(values) * 1e3:.2f} to {max(values) * 1e3:.2f} mV")
    plot(curves, arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    sys.exit(main())
