#!/usr/bin/env python3

import argparse
import shutil
import sys
from pathlib import Path

import spice_run

SIGNALS = ("v(rf_env)", "v(rf_p)", "v(rf_n)", "v(xdut.det_sig)", "v(xdut.det_ref)", "v(xdut.bb_p)", "v(xdut.bb_n)", "v(data)")
ENVELOPE_WINDOW = 10e-9


# DECK

def wave_deck(deck, waves):
    """The response run deck with the chain's inner nodes saved and written to waves after the run."""
    deck = spice_run.replace_line(deck, ".save ", ".save " + " ".join(SIGNALS) + " v(xdut.clk_cmp)")
    return spice_run.insert_after(deck, "run", ["set wr_singlescale", "set wr_vecnames",
                                                f"wrdata {Path(waves).resolve()} " + " ".join(SIGNALS)])


# WAVEFORMS

def crossing(time, values, level, rising, after=float("-inf")):
    """Time of the first crossing of level in the given direction after a time, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def envelope(time, values, window):
    """(window centres, largest magnitude in each window) over whole windows of the given length from the first time."""
    if window <= 0:
        raise ValueError("the window must be positive")
    whole = int((time[-1] - time[0]) / window)
    peaks = [0.0] * whole
    for moment, value in zip(time, values):
        index = int((moment - time[0]) / window)
        if index < whole:
            peaks[index] = max(peaks[index], abs(value))
    if not whole:
        raise ValueError("the waveform is shorter than one window")
    return [time[0] + (index + 0.5) * window for index in range(whole)], peaks


def edges(waves, vdd):
    """(burst start, burst end, data rise, data fall) in seconds, from the source envelope and data.
    The burst starts where its envelope leaves 0 and ends where it leaves 1, as the bench times it."""
    time = waves["time"]
    start = crossing(time, waves["v(rf_env)"], 1e-3, True)
    end = crossing(time, waves["v(rf_env)"], 1 - 1e-3, False, start)
    rise = crossing(time, waves["v(data)"], vdd / 2, True, start)
    fall = crossing(time, waves["v(data)"], vdd / 2, False, end)
    return start, end, rise, fall


# FIGURE

def plot(waves, marks, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [moment * 1e6 for moment in waves["time"]]
    rf = [p - n for p, n in zip(waves["v(rf_p)"], waves["v(rf_n)"])]
    centres, peaks = envelope(waves["time"], rf, ENVELOPE_WINDOW)
    detector = [(s - r) * 1e3 for s, r in zip(waves["v(xdut.det_sig)"], waves["v(xdut.det_ref)"])]
    baseband = [(p - n) * 1e3 for p, n in zip(waves["v(xdut.bb_p)"], waves["v(xdut.bb_n)"])]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(5.2, 5.0), dpi=110)
    axes[0].plot([centre * 1e6 for centre in centres], [peak * 1e3 for peak in peaks], linewidth=0.9)
    axes[0].set_ylabel("RF peak at\nsampler (mV)", fontsize=8)
    axes[1].plot(time_us, detector, linewidth=0.7)
    axes[1].set_ylabel("envdet\nsig - ref (mV)", fontsize=8)
    axes[2].plot(time_us, baseband, linewidth=0.7)
    axes[2].axhline(0, color="black", linewidth=0.5)
    axes[2].set_ylabel("bbamp\np - n (mV)", fontsize=8)
    axes[3].plot(time_us, waves["v(data)"], linewidth=0.9)
    axes[3].set_ylabel("data (V)", fontsize=8)
    axes[3].set_xlabel("time (us)")
    start, end, rise, fall = marks
    for axis in axes:
        for moment in (start, end):
            axis.axvline(moment * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[3].annotate(f"rise {(rise - start) * 1e6:.3f} us", (rise * 1e6, 0.6), fontsize=7, xytext=(4, 0), textcoords="offset points")
    axes[3].annotate(f"fall {(fall - end) * 1e6:.3f} us", (fall * 1e6, 0.6), fontsize=7, xytext=(4, 0), textcoords="offset points")
    axes[0].set_xlim(start * 1e6 - 0.4, time_us[-1])
    figure.align_ylabels(axes)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="response of the macro to a burst, from a copy of a signoff run folder")
    parser.add_argument("--run", default="build/plots/response/spec/response/tt", help="run folder of signoff sim response")
    parser.add_argument("--init", default="build/plots/response", help="signoff sim output that holds spice/.spiceinit")
    parser.add_argument("--out", default="build/plots/response_waves")
    parser.add_argument("--plot-only", action="store_true", help="plot the waves of an earlier run")
    parser.add_argument("-o", "--png", default="doc/response.png")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    waves_path = out / "waves.txt"

    if not arguments.plot_only:
        if not (run / "run.sp").is_file():
            raise SystemExit(f"{run}/run.sp is missing; signoff sim response writes it")
        shutil.rmtree(out, ignore_errors=True)
        shutil.copytree(run, out, symlinks=True)
        for stale in ("run.sp", "run.log", "run.log.cmd"):
            (out / stale).unlink(missing_ok=True)
        deck = wave_deck((run / "run.sp").read_text(), waves_path)
        spice_run.run(deck, out, spice_run.init_folder(arguments.init), name="waves")

    text = (out / "waves.log").read_text()
    spice_run.check_log(text, out / "waves.log")
    vdd = spice_run.header_vdd(spice_run.corner_header(out / "waves.sp"))
    waves = spice_run.read_wrdata(waves_path, ("time", *SIGNALS))
    marks = edges(waves, vdd)
    start, end, rise, fall = marks
    print(f"burst {start * 1e6:.3f} to {end * 1e6:.3f} us; rise {(rise - start) * 1e6:.3f} us, fall {(fall - end) * 1e6:.3f} us")
    print(f"the run's own measures: rise_us = {spice_run.log_value(text, 'rise_us'):.3f}, fall_us = {spice_run.log_value(text, 'fall_us'):.3f}")
    plot(waves, marks, arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    sys.exit(main())
