#!/usr/bin/env python3
"""Model bench of petwake: block runs at one corner give the model's parameters, then the model counts errors.

Run by signoff as the command bench `model` (signoff/petwake.toml), which sets $SIGNOFF_HEADER (models, temperature,
supply) and $SIGNOFF_NETLIST (the cells, the drawn ifcore as extracted) and reads the lines "figure = value" that
this prints on stdout. Tables and notes go to stderr, so no line of them reads as a figure.

    python3 scripts/model_bench.py [--out DIR] [--steady-bits N] [--wakeups N] [--levels-dbm -72,-70,...]
"""

import argparse
import cmath
import contextlib
import io
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ber  # noqa: E402

DECKS = ROOT / "benches" / "model"
HARNESS = ROOT / "build" / "model" / "petwake_model"
BOLTZMANN = 1.380649e-23
STAGES = 4
TRACK_WINDOW = 0.25          # the clkbuf's track pulse, a quarter of the period (architecture)
CHAIN_FS_HZ = 195e6          # clock of chain.sp
CHAIN_DBM = -80.0            # tone level of chain.sp
CHAIN_TONES = {30: 945, 60: 915, 90: 885}   # IF MHz: RF MHz at 195 MHz
LEVEL_DBM = -60.0
STRETCH_DBM = -66.0
NOISE_SEED = 1
DETECTOR_LEVELS_MV = (25, 50, 100, 200, 300, 400)
QUIET_RECORD = DECKS / "quiet_spread.toml"
VREF_RECORD = DECKS / "vref_spread.toml"


class BenchError(Exception):
    """A deck or a run gave no usable value. The bench stops and says which."""


def note(text):
    print(text, file=sys.stderr, flush=True)


# DECKS

def deck_text(source, header, netlist, stdcell, params=None):
    """The deck with the corner's header, the cells and the kit's standard cells ahead of its body."""
    lines = Path(source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)^\.include\s+(cells/|sg13g2_stdcell)", line):
            continue
        body.append(re.sub(r"(?i)^\.include\s+benches/", f".include {ROOT}/benches/", line))
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcell}"']
    head += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(head + body) + "\n"


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|no such command|^Undefined parameter|Unable to open|failed!", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse_values(text, wanted, source):
    """The named values of a log, each exactly once and finite, else BenchError."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, word = match[1], match[2]
        if name in found:
            raise BenchError(f"{source}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{source}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    return found


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def spice_environment(folder):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        # Outside signoff: the kit's compiled models and one thread, as signoff sets them.
        osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        # ngspice runs in each deck's own folder, so the start-up folder is given as an absolute path.
        init = Path(folder).resolve() / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                    "set numdgt=10", *(f"osdi {path}" for path in osdi)]) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
    return environment


def run_deck(name, wanted, setup, params=None, source=None):
    """Run one deck in its own folder with ngspice -b and return its values and its folder."""
    folder = Path(setup["out"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(source or DECKS / f"{name}.sp", setup["header"], setup["netlist"], setup["stdcell"], params))
    started = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=spice_environment(setup["out"]), timeout=1800)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = log_errors(text)
    if done.returncode != 0 or errors:
        raise BenchError(f"deck {name} failed (exit {done.returncode}): {errors[:2]}; see {folder / (name + '.log')}")
    values = parse_values(text, wanted, f"deck {name}")
    note(f"deck {name}: {time.time() - started:.1f} s")
    return values, folder


def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}: {line!r} is not a row of numbers") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: {line!r} does not hold {columns} finite numbers")
        rows.append(row)
    if len(rows) < 10:
        raise BenchError(f"{path}: only {len(rows)} rows")
    return rows


def integrate(frequencies, densities_squared):
    """Trapezoid integral over frequency."""
    total = 0.0
    for index in range(1, len(frequencies)):
        step = frequencies[index] - frequencies[index - 1]
        if step <= 0:
            raise BenchError("frequencies do not rise")
        total += 0.5 * step * (densities_squared[index] + densities_squared[index - 1])
    return total


# FITS

def stage_poles(highpass_total_hz, lowpass_total_hz, stages=STAGES):
    """Per-stage first-order corners of a cascade of identical stages whose -3 dB edges (from its peak) are given.
    Each corner starts from the edge of its own kind alone and is then corrected for the other's loss at the peak."""
    if not 0 < highpass_total_hz < lowpass_total_hz:
        raise BenchError(f"band edges {highpass_total_hz} and {lowpass_total_hz} Hz are not a band")
    shrink = math.sqrt(2 ** (1 / stages) - 1)
    highpass, lowpass = highpass_total_hz * shrink, lowpass_total_hz / shrink
    for _ in range(40):
        low, high = cascade_edges(highpass, lowpass, stages)
        highpass *= highpass_total_hz / low
        lowpass *= lowpass_total_hz / high
    return highpass, lowpass


def cascade_edges(highpass_hz, lowpass_hz, stages=STAGES):
    """The -3 dB edges, from the peak, of `stages` identical stages."""
    def loss_db(f_hz):
        return -stages * 20 * math.log10(abs(ct_stage(f_hz, highpass_hz, lowpass_hz)))
    centre = math.sqrt(highpass_hz * lowpass_hz)
    level = loss_db(centre) + 3

    def inside(f_hz):
        return loss_db(f_hz) < level
    return geometric_bisection(inside, centre, centre / 1e6), geometric_bisection(inside, centre, centre * 1e6)


def geometric_bisection(keeps, kept, other, steps=100):
    """The point between `kept` and `other` where `keeps` turns false, halving their ratio each step."""
    for _ in range(steps):
        middle = math.sqrt(kept * other)
        if keeps(middle):
            kept = middle
        else:
            other = middle
    return math.sqrt(kept * other)


def ct_stage(f_hz, highpass_hz, lowpass_hz):
    """Continuous-time response of one stage without its gain: a high-pass and a low-pass corner."""
    s = 1j * f_hz
    return (s / highpass_hz) / (1 + s / highpass_hz) / (1 + s / lowpass_hz)


def chain_shape(f_hz, highpass_hz, if4_highpass_hz, lowpass_hz):
    """Continuous-time response of the four stages without their gain: IF1 to IF3 with their couplings, and IF4
    with its own low-band cut."""
    return ct_stage(f_hz, highpass_hz, lowpass_hz) ** (STAGES - 1) * ct_stage(f_hz, if4_highpass_hz, lowpass_hz)


def peak_and_edge_level(response_db, low_hz, high_hz):
    """The peak of a band-pass response (dB by Hz) on a log grid from low_hz to high_hz, and the level 3 dB under it."""
    grid = [low_hz * (high_hz / low_hz) ** (k / 400) for k in range(401)]
    peak = max(grid, key=response_db)
    return peak, response_db(peak) - 3


def upper_edge(response_db, low_hz, high_hz=1e12):
    """The -3 dB point above the peak of a band-pass response, the peak searched from low_hz up."""
    peak, level = peak_and_edge_level(response_db, low_hz, high_hz)
    return geometric_bisection(lambda f_hz: response_db(f_hz) > level, peak, high_hz)


def lower_edge(response_db, low_hz, high_hz):
    """The -3 dB point below the peak of a band-pass response, the peak searched between low_hz and high_hz."""
    peak, level = peak_and_edge_level(response_db, low_hz, high_hz)
    return geometric_bisection(lambda f_hz: response_db(f_hz) > level, peak, low_hz)


def fit_if4_highpass(edge_hz, lowpass_hz):
    """IF4's own high-pass corner from the low -3 dB edge of IF4 against IF3 (one stage, low-pass known)."""
    if not 0 < edge_hz < lowpass_hz / 10:
        raise BenchError(f"IF4's low edge of {edge_hz} Hz lies too close to its low-pass at {lowpass_hz} Hz")

    def edge(corner_hz):
        return lower_edge(lambda f_hz: 20 * math.log10(abs(ct_stage(f_hz, corner_hz, lowpass_hz))), corner_hz / 1e3, lowpass_hz)
    return geometric_bisection(lambda corner_hz: edge(corner_hz) < edge_hz, edge_hz / 10, edge_hz * 10, steps=60)


def fit_lowpass(edge_hz, highpass_hz, if4_highpass_hz):
    """The stages' common low-pass corner that puts the four-stage chain's upper -3 dB edge at edge_hz."""
    def edge(lowpass_hz):
        return upper_edge(lambda f_hz: 20 * math.log10(abs(chain_shape(f_hz, highpass_hz, if4_highpass_hz, lowpass_hz))),
                          max(highpass_hz, if4_highpass_hz))
    low, high = edge_hz, edge_hz * 10
    if not edge(low) < edge_hz < edge(high):
        raise BenchError(f"no low-pass corner puts the chain's upper edge at {edge_hz} Hz")
    return geometric_bisection(lambda lowpass_hz: edge(lowpass_hz) < edge_hz, low, high, steps=60)


def stage_gain_db(gains_db, highpass_hz, lowpass_hz, if4_highpass_hz=None):
    """Mid-band gain of one stage that fits the measured cascade gains (dB by IF in MHz) best in dB."""
    if4 = highpass_hz if if4_highpass_hz is None else if4_highpass_hz
    residues = [gain - 20 * math.log10(abs(chain_shape(f * 1e6, highpass_hz, if4, lowpass_hz))) for f, gain in gains_db.items()]
    return sum(residues) / len(residues) / STAGES


def hold_aperture(if_hz, fs_hz, window=TRACK_WINDOW):
    """IF component of a sample held for (1 - window) of the period, against the sample."""
    x = math.pi * if_hz * (1 - window) / fs_hz
    return (1 - window) * (math.sin(x) / x if x else 1.0)


def alias_gain(rf_hz, fs_hz, track_hz, window=TRACK_WINDOW):
    """The model's held-sample amplitude against the RF amplitude (first-order track-and-hold)."""
    if_hz = abs(5 * fs_hz - rf_hz)
    delay = cmath.exp(-2j * math.pi * if_hz / fs_hz)
    memory = math.exp(-2 * math.pi * track_hz * window / fs_hz)
    gain = abs(1 - memory * cmath.exp(-2j * math.pi * rf_hz * window / fs_hz)) / abs(1 - memory * delay)
    return gain / math.sqrt(1 + (rf_hz / track_hz) ** 2)


def fit_track_bandwidth(target, rf_hz, fs_hz, window=TRACK_WINDOW, low=20e6, high=50e9):
    """The tracking bandwidth at which the model's held tone, seen through the hold's aperture, has `target`
    times the RF amplitude. Bisection; the gain rises with the bandwidth."""
    def seen(track_hz):
        return alias_gain(rf_hz, fs_hz, track_hz, window) * hold_aperture(abs(5 * fs_hz - rf_hz), fs_hz, window)
    if not seen(low) < target < seen(high):
        raise BenchError(f"no tracking bandwidth gives a hold gain of {target:.4g} (between {seen(low):.4g} and {seen(high):.4g})")
    return geometric_bisection(lambda track_hz: seen(track_hz) < target, low, high)


def sequence_lowpass(if_hz, fs_hz, lowpass_hz):
    """The model's step-invariant low-pass, read once per sample, at the IF."""
    pole = math.exp(-2 * math.pi * lowpass_hz / fs_hz)
    return abs((1 - pole) / (1 - pole * cmath.exp(-2j * math.pi * if_hz / fs_hz)))


def aperture_gain(if_hz, fs_hz, lowpass_hz, window=TRACK_WINDOW, stages=STAGES):
    """What the once-per-sample IF4 misses of the continuous IF4 tone: the hold's aperture and the stages'
    continuous roll-off over what their sampled low-pass keeps."""
    continuous = 1 / math.sqrt(1 + (if_hz / lowpass_hz) ** 2)
    return hold_aperture(if_hz, fs_hz, window) * (continuous / sequence_lowpass(if_hz, fs_hz, lowpass_hz)) ** stages


def sequence_noise_gain(parameters, fs_hz, samples=40000):
    """RMS gain of the model's IF chain (as in model/petwake_model.sv) for white noise entering at its input."""
    period = 1 / fs_hz
    gain = 10 ** (parameters["if_stage_gain_db"] / 20)
    corners = [parameters["if_highpass_hz"]] * (STAGES - 1) + [parameters["if4_highpass_hz"]]
    hp = [math.exp(-2 * math.pi * corner * period) for corner in corners]
    mid = [math.exp(-math.pi * corner * period) for corner in corners]
    lp = math.exp(-2 * math.pi * parameters["if_lowpass_hz"] * period)
    state_in = [0.0] * STAGES
    state_hp = [0.0] * STAGES
    state_out = [0.0] * STAGES
    total = 0.0
    for n in range(samples):
        value = 1.0 if n == 0 else 0.0
        for i in range(STAGES):
            state_hp[i] = hp[i] * state_hp[i] + value - state_in[i]
            state_in[i] = value
            state_out[i] = lp * state_out[i] + (1 - lp) * gain * mid[i] * state_hp[i]
            value = state_out[i]
        total += value * value
    return math.sqrt(total)


def hold_noise_gain(parameters, fs_hz, window=TRACK_WINDOW):
    """Factor on the held noise of the model so that its IF4 samples carry the power that the continuous
    staircase of held noise has at IF4: white samples held for (1 - window) of the period, through the stages'
    continuous response, against the same samples through the model's sampled chain."""
    period = 1 / fs_hz
    gain = 10 ** (parameters["if_stage_gain_db"] / 20)
    highpass, if4_highpass, lowpass = parameters["if_highpass_hz"], parameters["if4_highpass_hz"], parameters["if_lowpass_hz"]

    def density(f_hz):
        x = math.pi * f_hz * (1 - window) * period
        held = period * (1 - window) ** 2 * (math.sin(x) / x) ** 2
        return 2 * held * abs(gain ** STAGES * chain_shape(f_hz, highpass, if4_highpass, lowpass)) ** 2

    power = 0.0
    for start, stop, step in ((0.0, 1e9, 0.1e6), (1e9, 50e9, 5e6)):
        count = int(round((stop - start) / step))
        power += sum(density(start + (k + 0.5) * step) for k in range(count)) * step
    return math.sqrt(power) / sequence_noise_gain(parameters, fs_hz)


def detector_mean(amplitude, gain, knee, points=720):
    """The model's detector law averaged over a sampled sine of this amplitude."""
    total = 0.0
    for k in range(points):
        power = (amplitude * math.cos(2 * math.pi * (k + 0.5) / points)) ** 2
        total += gain * power / (1 + math.sqrt(power) / knee)
    return total / points


def fit_detector(levels):
    """detector_gain and detector_knee_v of the model's law that fit {amplitude V: detected V} best in log terms."""
    if any(value <= 0 for value in levels.values()):
        raise BenchError(f"detected levels must be positive: {levels}")
    amplitudes = sorted(levels)
    if any(levels[a] >= levels[b] for a, b in zip(amplitudes, amplitudes[1:])):
        raise BenchError(f"detected levels do not rise with amplitude: {levels}")

    def solve(knee):
        logs = [math.log(levels[a] / detector_mean(a, 1.0, knee)) for a in amplitudes]
        gain = math.exp(sum(logs) / len(logs))
        return sum((value - math.log(gain)) ** 2 for value in logs), gain

    knees = [10 ** (k / 40) for k in range(-120, 81)]   # 1 mV to 100 V
    best = min(knees, key=lambda knee: solve(knee)[0])
    low, high = best / 10 ** (1 / 40), best * 10 ** (1 / 40)
    for _ in range(60):
        a, b = low + (high - low) / 3, high - (high - low) / 3
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    knee = (low + high) / 2
    error, gain = solve(knee)
    return gain, knee, math.sqrt(error / len(amplitudes))


def sampled_chain_gain(if_hz, fs_hz, parameters):
    """The model's four stages at the IF, read once a sample (as in model/petwake_model.sv)."""
    delay = cmath.exp(-2j * math.pi * if_hz / fs_hz)
    pole = math.exp(-2 * math.pi * parameters["if_lowpass_hz"] / fs_hz)
    gain = 10 ** (parameters["if_stage_gain_db"] / 20) * (1 - pole) / abs(1 - pole * delay)
    total = 1.0
    for corner in [parameters["if_highpass_hz"]] * (STAGES - 1) + [parameters["if4_highpass_hz"]]:
        coupling = math.exp(-2 * math.pi * corner / fs_hz)
        total *= gain * math.sqrt(coupling) * abs((1 - delay) / (1 - coupling * delay))
    return total


def if4_amplitude(parameters, rf_mhz, fs_mhz):
    """The model's IF4 tone at -60 dBm for one pair: the sampler's level through the model's equations."""
    rf_hz, fs_hz = rf_mhz * 1e6, fs_mhz * 1e6
    if_hz = abs(5 * fs_hz - rf_hz)
    held = alias_gain(rf_hz, fs_hz, parameters["track_bandwidth_hz"], parameters["track_window"])
    return (parameters["rf_amplitude_v"][str(rf_mhz)] * held * parameters["aperture_gain"][f"{rf_mhz}_{fs_mhz}"]
            * sampled_chain_gain(if_hz, fs_hz, parameters))


def detector_law(power, gain, knee):
    """The model's detector: square law that turns towards linear above the knee."""
    return gain * power / (1 + math.sqrt(power) / knee)


def threshold_amplitude(threshold, gain, knee):
    """The IF4 tone amplitude whose mean detected level (the fitted law) equals the threshold."""
    if not threshold > 0:
        raise BenchError(f"a threshold of {threshold} V stands for no IF4 amplitude")
    low, high = 1e-6, 10.0
    if not detector_mean(low, gain, knee) < threshold < detector_mean(high, gain, knee):
        raise BenchError(f"the detector law reaches no {threshold} V between {low} and {high} V of IF4")
    return geometric_bisection(lambda amplitude: detector_mean(amplitude, gain, knee) < threshold, low, high, steps=80)


def law_exponent(amplitude, gain, knee):
    """d ln(detected level) / d ln(amplitude) of the fitted law: 2 in square law, 1 far above the knee."""
    step = 1.001
    return (math.log(detector_mean(amplitude * step, gain, knee) / detector_mean(amplitude / step, gain, knee))
            / (2 * math.log(step)))


def weakest_signal(parameters):
    """The least mean detected level of a -60 dBm tone over the nine pairs, and its pair."""
    levels = {(rf, fs): detector_mean(if4_amplitude(parameters, rf, fs), parameters["detector_gain"], parameters["detector_knee_v"])
              for rf in ber.RF_MHZ for fs in ber.FS_MHZ}
    pair = min(levels, key=levels.get)
    return levels[pair], pair


WINDOW_FACTOR = 1.6   # each side of the threshold window (architecture, Budgets)


def window_factors(terms):
    """The two factors of the threshold window, each with the reason where it falls short of WINDOW_FACTOR."""
    upper = terms["threshold_v"] + terms["threshold_3sigma_v"]
    lower = terms["noise_detected_v"] + terms["feedthrough_detected_v"] + terms["offset_3sigma_v"]
    if not (upper > 0 and lower > 0):
        raise BenchError(f"a side of the window is not positive: {upper} V, {lower} V")
    signal_factor = terms["signal_v"] / upper
    noise_factor = terms["threshold_v"] / lower
    reasons = []
    if signal_factor < WINDOW_FACTOR:
        reasons.append(f"signal side {signal_factor:.2f} < {WINDOW_FACTOR}: the weakest -60 dBm level "
                       f"{terms['signal_v'] * 1e3:.2f} mV lies under {WINDOW_FACTOR} x (threshold "
                       f"{terms['threshold_v'] * 1e3:.2f} mV + its 3 sigma {terms['threshold_3sigma_v'] * 1e3:.2f} mV)")
    if noise_factor < WINDOW_FACTOR:
        largest = max(("detected noise", terms["noise_detected_v"]), ("detected feedthrough", terms["feedthrough_detected_v"]),
                      ("3 sigma offset", terms["offset_3sigma_v"]), key=lambda item: item[1])
        reasons.append(f"noise side {noise_factor:.2f} < {WINDOW_FACTOR}: the no-signal level {lower * 1e3:.2f} mV "
                       f"(largest term {largest[0]}, {largest[1] * 1e3:.2f} mV) lies above the threshold / {WINDOW_FACTOR}")
    return signal_factor, noise_factor, reasons


def share_below(frequencies, densities_squared, corner_hz):
    """The fraction of a noise spectrum's power below corner_hz (trapezoids, the step across the corner split)."""
    total = integrate(frequencies, densities_squared)
    if not total > 0:
        raise BenchError("the noise spectrum holds no power")
    kept_f = [f for f in frequencies if f < corner_hz]
    if len(kept_f) < 2 or len(kept_f) == len(frequencies):
        raise BenchError(f"the spectrum does not span {corner_hz} Hz")
    index = len(kept_f)
    fraction = (corner_hz - frequencies[index - 1]) / (frequencies[index] - frequencies[index - 1])
    density_at = densities_squared[index - 1] + fraction * (densities_squared[index] - densities_squared[index - 1])
    below = integrate(kept_f + [corner_hz], densities_squared[:index] + [density_at])
    return below / total


# OFFSET ESTIMATE

DEVICE = re.compile(r"^(X\w+)\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", re.I)


def device_sizes(cell_file):
    """{instance name in lower case: (w, l) in um} of a cell's devices."""
    sizes = {}
    for line in Path(cell_file).read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            sizes[match[1].lower()] = (float(match[2]), float(match[3]))
    return sizes


def area(sizes, *names):
    try:
        return sum(sizes[name][0] * sizes[name][1] for name in names)
    except KeyError as error:
        raise BenchError(f"no device {error} for the offset estimate") from None


def kit_coefficient(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([\d.eE+-]+)", text, re.M)
    if not match:
        raise BenchError(f"the kit's mismatch file has no {name}")
    return float(match[1])


def matching_coefficients(models):
    """The kit's threshold (V um) and current-factor (um) coefficients of the low-voltage NMOS and PMOS, and
    rppd's sheet spread (relative, um)."""
    mos = (Path(models) / "sg13g2_moslv_mismatch.lib").read_text()
    resistors = (Path(models) / "resistors_mod_mismatch.lib").read_text()
    rppd = resistors[resistors.index(".subckt rppd"):]
    match = re.search(r"smm_rsh=([\d.]+)", rppd)
    if not match:
        raise BenchError("resistors_mod_mismatch.lib gives no smm_rsh for rppd")
    return {"a_vt": kit_coefficient(mos, "sg13g2_lv_nmos_delvto_mm"), "a_beta": kit_coefficient(mos, "sg13g2_lv_nmos_factuo_mm"),
            "a_vt_p": kit_coefficient(mos, "sg13g2_lv_pmos_delvto_mm"), "a_beta_p": kit_coefficient(mos, "sg13g2_lv_pmos_factuo_mm"),
            "a_r": float(match[1]) / 100}


def offset_terms(cells, coefficients, op):
    """One-sigma terms of the decision offset referred to the detector output (sig - ref), in V.
    An estimate: Pelgrom's law with the kit's coefficients on the devices that set the decision, each term
    carried to sig - ref with the small-signal figures of the operating point (op)."""
    a_vt, a_beta, a_r = coefficients["a_vt"], coefficients["a_beta"], coefficients["a_r"]
    envdet, bbamp, comparator = (device_sizes(Path(cells) / f"{name}.spice") for name in ("envdet", "bbamp", "comparator"))

    def pair_vt(sizes, a, b):
        return a_vt * math.sqrt(1 / area(sizes, *a) + 1 / area(sizes, *b))

    def pair_current(sizes, a, b, gm_id):
        # relative current mismatch of two mirror halves
        return math.hypot(gm_id * a_vt, a_beta) * math.sqrt(1 / area(sizes, *a) + 1 / area(sizes, *b))

    first_gain = 10 ** (op["first_stage_gain_db"] / 20)
    load = bbamp.get("xrl1a")
    if load is None:
        raise BenchError("bbamp has no XRL1a for the offset estimate")
    terms = {
        "detector pair against replica": pair_vt(envdet, ("xmdet1", "xmdet2"), ("xmrep1", "xmrep2")),
        "detector sinks": pair_current(envdet, ("xmsink1", "xmsink2", "xmsink3"), ("xmrsink1", "xmrsink2", "xmrsink3"),
                                       op["sink_gm_id"]) / op["detector_gm_id"],
        "bbamp input pair": math.hypot(pair_vt(bbamp, ("xm1a",), ("xm1b",)),
                                       a_beta * math.sqrt(2 / area(bbamp, "xm1a")) / op["first_stage_gm_id"]),
        "bbamp first loads": a_r * math.sqrt(2 / (load[0] * load[1])) / op["first_stage_gm_id"],
        "bbamp second pair": pair_vt(bbamp, ("xm2a",), ("xm2b",)) / first_gain,
        "comparator input pair": pair_vt(comparator, ("xminp",), ("xminn",)) / op["bbamp_gain"],
    }
    return terms


def mirror_mismatch(sizes, a, b, gm_id, a_vt, a_beta):
    """Relative one-sigma current mismatch of two mirror halves (device names a and b)."""
    return math.hypot(gm_id * a_vt, a_beta) * math.sqrt(1 / area(sizes, *a) + 1 / area(sizes, *b))


def threshold_spread(cells, coefficients, op, vref_sigma):
    """Relative one-sigma terms of the replica's split. An estimate: the split is vref times the string's ratio to
    vref's resistor and the two ratios of the reference mirrors (the bandgap's PMOS copy of the core current and
    envdet's NMOS string sink), so its spread is that of vref (a recorded figure) and of those ratios."""
    bandgap, envdet = (device_sizes(Path(cells) / f"{name}.spice") for name in ("bandgap", "envdet"))
    a_r = coefficients["a_r"]
    return {
        "vref": vref_sigma,
        "string against vref's resistor": a_r * math.sqrt(1 / area(envdet, "xrs1", "xrs2") + 1 / area(bandgap, "xr3a", "xr3b")),
        "bandgap reference mirror": mirror_mismatch(bandgap, ("xmth",), ("xmr",), op["reference_mirror_gm_id"],
                                                    coefficients["a_vt_p"], coefficients["a_beta_p"]),
        "envdet string sink": mirror_mismatch(envdet, ("xmrs",), ("xmri",), op["string_sink_gm_id"],
                                              coefficients["a_vt"], coefficients["a_beta"]),
    }


def window_terms(parameters, derived, noise, spread):
    """The terms of the threshold window at the detector output, in V, from the model's parameters."""
    gain, knee = parameters["detector_gain"], parameters["detector_knee_v"]
    signal, pair = weakest_signal(parameters)
    replica = derived["replica_threshold_v"]
    amplitude = threshold_amplitude(parameters["threshold_v"], gain, knee)
    # the split's relative spread reaches the detected threshold through the law's local exponent
    exponent = law_exponent(threshold_amplitude(replica, gain, knee), gain, knee)
    split_sigma = math.sqrt(sum(value ** 2 for value in spread.values()))
    return {
        "signal_v": signal, "signal_pair": pair,
        "threshold_v": parameters["threshold_v"], "threshold_amplitude_v": amplitude, "law_exponent": exponent,
        "threshold_3sigma_v": 3 * replica * exponent * split_sigma,
        "noise_detected_v": noise["noise_detected_mv"] * 1e-3,
        "feedthrough_detected_v": detector_law(parameters["feedthrough_v"] ** 2 / 2, gain, knee),
    }


def window_table(terms, signal_factor, noise_factor, reasons):
    rf, fs = terms["signal_pair"]
    lines = ["threshold window at the detector output (model; offset and split spreads are estimates or records):",
             f"  weakest -60 dBm level            {terms['signal_v'] * 1e3:8.3f} mV  ({rf} MHz at {fs} MHz)",
             f"  threshold                        {terms['threshold_v'] * 1e3:8.3f} mV  "
             f"(IF4 tone of {terms['threshold_amplitude_v'] * 1e3:.1f} mV peak)",
             f"  threshold 3 sigma, estimate      {terms['threshold_3sigma_v'] * 1e3:8.3f} mV  "
             f"(law exponent {terms['law_exponent']:.2f})",
             f"  detected noise, k_d sigma^2      {terms['noise_detected_v'] * 1e3:8.3f} mV",
             f"  detected feedthrough             {terms['feedthrough_detected_v'] * 1e3:8.3f} mV",
             f"  decision offset, 3 sigma         {terms['offset_3sigma_v'] * 1e3:8.3f} mV",
             f"  signal / (threshold + 3 sigma)   {signal_factor:8.2f}     (budget {WINDOW_FACTOR})",
             f"  threshold / no-signal level      {noise_factor:8.2f}     (budget {WINDOW_FACTOR})"]
    lines += [f"  short: {reason}" for reason in reasons]
    return "\n".join(lines)


def read_record(path, corner, fields):
    """One corner's entry of a committed record of figures from other benches, each field present and finite."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise BenchError(f"{path} has no entry for corner {corner!r}")
    values = {}
    for name, kind in fields.items():
        value = entry.get(name)
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{path}: [{corner}] {name} = {value!r} is not a positive number")
            value = float(value)
        elif not isinstance(value, str) or not value.strip():
            raise BenchError(f"{path}: [{corner}] {name} must name its run")
        values[name] = value
    return values


def decision_offset(estimate_3sigma, quiet_sigma):
    """The 3 sigma offset the model decides with: the larger of the area estimate and quiet's measured spread."""
    quiet_3sigma = 3 * quiet_sigma
    if not (estimate_3sigma > 0 and quiet_3sigma > 0):
        raise BenchError(f"offset figures {estimate_3sigma} and {quiet_3sigma} V must be positive")
    return max(estimate_3sigma, quiet_3sigma), ("quiet" if quiet_3sigma > estimate_3sigma else "estimate")


# HARNESS

def harness_gain(parameters, if_mhz, fs_mhz=195):
    return ber.if_gain_db(HARNESS, parameters, if_mhz, fs_mhz)


def pair_seed(seed, index):
    """The fixed noise seed of the index-th count."""
    return int(seed) + 1000 * index


def count_level(parameters, level_scale, folder, steady_bits, wakeups, jobs):
    """Counts over the nine pairs, each run deciding at +3 and -3 sigma of offset, with the levels scaled;
    returns rows for ber.worst."""
    folder.mkdir(parents=True, exist_ok=True)
    overrides = []
    scaled = dict(parameters)
    scaled["rf_amplitude_v"] = {key: value * level_scale for key, value in parameters["rf_amplitude_v"].items()}

    every = ber.pairs()

    def one(pair):
        rf, fs = pair
        # Each pair gets its own fixed noise seed, so that the nine runs are nine noise records, not one.
        # Both signs of the offset are decided on the same record.
        own = dict(scaled, noise_seed=pair_seed(parameters["noise_seed"], every.index(pair)))
        text = ber.run_pair(HARNESS, own, rf, fs, steady_bits, wakeups, overrides)
        (folder / ber.log_name(rf, fs)).write_text(text)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(one, every))
    return ber.read_folder(folder)


def quiet_report(rows):
    """ber.report's table without its closing "ber = ..." line, which signoff would read as this bench's figure."""
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        ber.report(rows)
    return "\n".join(line for line in text.getvalue().splitlines() if not VALUE.match(line))


def write_parameters(path, parameters):
    lines = ["# Model parameters at one corner, written by scripts/model_bench.py from the block runs beside it"]
    tables = {}
    for name, value in parameters.items():
        if isinstance(value, dict):
            tables[name] = value
        elif isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value!r}")
    for name, table in tables.items():
        lines.append(f"\n[{name}]")
        lines += [f'"{key}" = {value!r}' for key, value in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# THE BENCH

def block_runs(setup, jobs):
    """All decks; returns their values by deck."""
    sampler = device_sizes(ROOT / "cells" / "sampler.spice")
    cs_w, cs_l = sampler["xcsp1"]
    light = [
        ("band", ["peak_db", "highpass_total_hz", "lowpass_total_hz", "gain_30_db", "gain_60_db", "gain_90_db", "gate_share_60",
                  "highpass3_total_hz", "lowpass3_total_hz", "if4_low_edge_hz"],
         None, None),
        ("track", ["track_bandwidth_hz", "cs_unit_f"], {"cs_w": f"{cs_w}u", "cs_l": f"{cs_l}u"}, None),
        ("detector", [f"det_{level}_v" for level in (0, *DETECTOR_LEVELS_MV)] + ["rise_63_s"], None, None),
        ("smallsignal", ["bbamp_threshold_v", "bbamp_gain", "bbamp_total_hz", "first_stage_gain_db", "detector_gm_id", "sink_gm_id",
                         "first_stage_gm_id", "reference_mirror_gm_id", "string_sink_gm_id"], None, None),
        ("startup", ["settle_us", "ready_us"], None, ROOT / "benches" / "enable.sp"),
    ]
    chain_wanted = ["vin_885_v", "vin_915_v", "vin_945_v", "vin_915_deg", "iin_915_a", "iin_915_deg",
                    "hold_30_v", "hold_60_v", "hold_90_v", "out_30_v", "out_60_v", "out_90_v", "out_fs_v"]
    results = {}

    def light_runs():
        for name, wanted, params, source in light:
            results[name] = run_deck(name, wanted, setup, params, source)

    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        chain = pool.submit(run_deck, "chain", chain_wanted, setup)
        rest = pool.submit(light_runs)
        results["chain"] = chain.result()
        rest.result()

    # THE MATCH: each pin's load from the running sampler's current at 915 MHz
    values = results["chain"][0]
    voltage = cmath.rect(values["vin_915_v"], math.radians(values["vin_915_deg"]))
    current = cmath.rect(values["iin_915_a"], math.radians(values["iin_915_deg"]))
    admittance = current / voltage * 2   # per pin: half the differential impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise BenchError(f"the pins' admittance {admittance} S at 915 MHz is not a lossy capacitance")
    match_params = {"r_side": f"{1 / admittance.real:.6g}", "c_side": f"{admittance.imag / (2 * math.pi * 915e6):.6g}"}
    results["match"] = run_deck("match", ["level_902", "level_915", "level_928"], setup, match_params)
    return results


def parameters_from(results, corner_temp):
    chain, band, track, detector, small, startup, match = (results[name][0] for name in
                                                           ("chain", "band", "track", "detector", "smallsignal", "startup", "match"))
    derived = {}
    scale_60 = 10 ** ((LEVEL_DBM - CHAIN_DBM) / 20)

    # LEVELS AT THE SAMPLER INPUT, -60 dBm
    levels = {str(rf): chain["vin_915_v"] * scale_60 * match[f"level_{rf}"] / match["level_915"] for rf in ber.RF_MHZ}
    # match.sp from 1 V of EMF against chain.sp's tone at 915 MHz: the load it takes must give the same level
    emf = 2 * math.sqrt(2 * 50 * 10 ** (CHAIN_DBM / 10) * 1e-3)
    derived["match_check_db"] = 20 * math.log10(match["level_915"] * emf / chain["vin_915_v"])

    # IF STAGES
    # IF1 to IF3 from IF3's edges, IF4's own cut from IF4 against IF3, then the common low-pass from IF4's upper edge
    highpass, lowpass_3 = stage_poles(band["highpass3_total_hz"], band["lowpass3_total_hz"], STAGES - 1)
    if4_highpass = fit_if4_highpass(band["if4_low_edge_hz"], lowpass_3)
    lowpass = fit_lowpass(band["lowpass_total_hz"], highpass, if4_highpass)
    gains = {30: band["gain_30_db"], 60: band["gain_60_db"], 90: band["gain_90_db"]}
    stage_db = stage_gain_db(gains, highpass, lowpass, if4_highpass)
    derived["if_lowpass_3_hz"] = lowpass_3
    derived["band_edges_hz"] = (band["highpass_total_hz"], band["lowpass_total_hz"])

    # SAMPLER: the tracking bandwidth at which the model's hold gives the transistor hold's IF tone at 60 MHz
    hold_target = chain["hold_60_v"] / chain["vin_915_v"]
    track_hz = fit_track_bandwidth(hold_target, 915e6, CHAIN_FS_HZ)
    derived["track_bandwidth_ac_hz"] = track["track_bandwidth_hz"]

    # DETECTOR AND BASEBAND
    detected = {level * 1e-3: detector[f"det_{level}_v"] - detector["det_0_v"] for level in DETECTOR_LEVELS_MV}
    detector_gain, knee, fit_error = fit_detector(detected)
    derived["detector_fit_rms"] = fit_error
    derived["replica_threshold_v"] = -detector["det_0_v"]
    derived["bbamp_threshold_v"] = small["bbamp_threshold_v"]
    bbamp_pole = small["bbamp_total_hz"] / math.sqrt(math.sqrt(2) - 1)

    parameters = {
        "rf_amplitude_v": levels,
        "track_window": TRACK_WINDOW,
        "track_bandwidth_hz": track_hz,
        "aperture_gain": {},
        "if_stage_gain_db": stage_db,
        "if_highpass_hz": highpass,
        "if4_highpass_hz": if4_highpass,
        "if_lowpass_hz": lowpass,
        "feedthrough_v": chain["out_fs_v"],
        "detector_gain": detector_gain,
        "detector_knee_v": knee,
        "detector_bandwidth_hz": 1 / (2 * math.pi * detector["rise_63_s"]),
        "bbamp_gain": small["bbamp_gain"],
        "bbamp_bandwidth_hz": bbamp_pole,
        # sig - ref is negative at rest and crosses zero at the replica's amplitude; bbamp may add a little
        "threshold_v": -detector["det_0_v"] + small["bbamp_threshold_v"],
        "offset_3sigma_v": 0.0,
        "hold_noise_gain": 0.0,
        # bias as an exponential that is within 1% at the settling time of vref
        "start_time_s": startup["settle_us"] * 1e-6 / math.log(100),
        "ready_delay_s": startup["ready_us"] * 1e-6,
        "temperature_k": corner_temp + 273.15,
        "sample_cap_f": 2 * track["cs_unit_f"],
        "source_noise_vhz": 0.0,
        "if_noise_vhz": 0.0,
        "noise_seed": NOISE_SEED,
    }
    for rf in ber.RF_MHZ:
        for fs in ber.FS_MHZ:
            parameters["aperture_gain"][f"{rf}_{fs}"] = aperture_gain(abs(5 * fs - rf) * 1e6, fs * 1e6, lowpass)
    for if_mhz, rf in CHAIN_TONES.items():
        parameters["aperture_gain"][f"{rf}_195"] = aperture_gain(if_mhz * 1e6, CHAIN_FS_HZ, lowpass)
    return parameters, derived


def noise_estimate(parameters, results, out):
    """Fill the noise densities. An estimate: ngspice has no periodic noise analysis, so the sampled noise is
    kT/Cs of both hold capacitors plus the noise at the pins from the source and match, weighed by the tracking
    response, and the IF chain's own noise is the .noise output at IF4 integrated over frequency."""
    track_hz = parameters["track_bandwidth_hz"]
    folder = results["track"][1]
    rows = read_columns(folder / "track_noise.txt", 2)
    pins = integrate([row[0] for row in rows], [row[1] ** 2 / (1 + (row[0] / track_hz) ** 2) for row in rows])
    # the model folds source_noise_vhz over pi/2 of the tracking bandwidth, so this density gives that power
    parameters["source_noise_vhz"] = math.sqrt(pins / (math.pi / 2 * track_hz))

    rows = read_columns(results["band"][1] / "band_noise.txt", 4)
    if4_power = integrate([row[0] for row in rows], [row[1] ** 2 for row in rows])
    # What the detector squares: the noise at its gates, behind its AC coupling, referred to IF4 by the gates'
    # share of the IF tone. IF4 itself carries more below 2 MHz (1/f and the stages' couplings), which never
    # reaches the detector.
    rows = read_columns(results["band"][1] / "band_gate_noise.txt", 2)
    share = results["band"][0]["gate_share_60"]
    if not 0.1 < share <= 1.05:
        raise BenchError(f"the detector's gates take {share} of the IF4 tone")
    if_power = integrate([row[0] for row in rows], [row[1] ** 2 for row in rows]) / share ** 2
    below = share_below([row[0] for row in rows], [row[1] ** 2 for row in rows], 20e6)
    gain = sequence_noise_gain(parameters, CHAIN_FS_HZ)
    parameters["if_noise_vhz"] = math.sqrt(if_power) / (gain * math.sqrt(CHAIN_FS_HZ / 2))

    parameters["hold_noise_gain"] = hold_noise_gain(parameters, CHAIN_FS_HZ)
    kt_c = 2 * BOLTZMANN * parameters["temperature_k"] / parameters["sample_cap_f"]
    sampled = math.sqrt(kt_c + pins) * parameters["hold_noise_gain"] * gain
    at_if4 = math.hypot(sampled, math.sqrt(if_power))
    return {"noise_ktc_uv": math.sqrt(kt_c) * 1e6, "noise_pins_uv": math.sqrt(pins) * 1e6,
            "noise_if_chain_mv": math.sqrt(if_power) * 1e3, "noise_if4_node_mv": math.sqrt(if4_power) * 1e3,
            "gate_share_60": share, "noise_sampled_at_if4_mv": sampled * 1e3,
            "noise_if4_mv": at_if4 * 1e3, "noise_detected_mv": parameters["detector_gain"] * at_if4 ** 2 * 1e3,
            "noise_gain_db": 20 * math.log10(gain), "hold_noise_gain": parameters["hold_noise_gain"],
            "gate_noise_below_20mhz": below}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model_bench"))
    parser.add_argument("--steady-bits", type=int, default=20000)
    parser.add_argument("--wakeups", type=int, default=20000)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--sweep", help="levels in dBm, comma-separated: count the worst bound at each (ber_sweep)")
    parser.add_argument("--corner", help="corner of the recorded spreads, where SIGNOFF_CORNER is not set")
    args = parser.parse_args(argv)
    started = time.time()

    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        setup = {"header": header, "netlist": netlist, "out": out,
                 "stdcell": f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}
        temp = float(os.environ.get("SIGNOFF_TEMP") or re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M)[1])
        built = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"make model failed: {built.stdout}{built.stderr}")

        results = block_runs(setup, args.jobs)
        parameters, derived = parameters_from(results, temp)
        noise = noise_estimate(parameters, results, out)

        # DECISION OFFSET
        # The area estimate against quiet's measured spread, a recorded figure since benches share no results
        corner = os.environ.get("SIGNOFF_CORNER") or args.corner
        if not corner:
            raise BenchError("SIGNOFF_CORNER (or --corner) must name the corner for the recorded spreads")
        op = dict(results["smallsignal"][0])
        coefficients = matching_coefficients(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models")
        terms = offset_terms(ROOT / "cells", coefficients, op)
        sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
        quiet = read_record(QUIET_RECORD, corner, {"sigma_v": float, "run": str})
        parameters["offset_3sigma_v"], offset_source = decision_offset(3 * sigma, quiet["sigma_v"])
        note("decision offset, an ESTIMATE from device areas and the kit's matching coefficients "
             f"(A_VT {coefficients['a_vt'] * 1e3:.2f} mV um, A_beta {coefficients['a_beta'] * 100:.2f} % um), "
             "one sigma referred to sig - ref:")
        for name, value in terms.items():
            note(f"  {name:32s} {value * 1e3:7.3f} mV")
        note(f"  {'total, 3 sigma':32s} {3 * sigma * 1e3:7.3f} mV")
        note(f"  {'quiet, 3 sigma (recorded)':32s} {3 * quiet['sigma_v'] * 1e3:7.3f} mV  from {quiet['run']}")
        note(f"  the model decides at +-{parameters['offset_3sigma_v'] * 1e3:.3f} mV ({offset_source})")

        write_parameters(out / "parameters.toml", parameters)
        parameters = ber.load_parameters(out / "parameters.toml")

        # IF GAIN: the model's IF4 tone, which carries the continuous tone's amplitude, against the transistors'
        chain = results["chain"][0]
        errors = {}
        for if_mhz, rf in CHAIN_TONES.items():
            transistor = 20 * math.log10(chain[f"out_{if_mhz}_v"] / chain[f"vin_{rf}_v"])
            model = harness_gain(parameters, if_mhz)
            errors[if_mhz] = model - transistor
            note(f"IF gain at {if_mhz} MHz: transistors {transistor:.2f} dB, model {model:.2f} dB")

        if args.sweep:
            levels = [float(word) for word in args.sweep.split(",") if word]
            for level in levels:
                rows = count_level(parameters, 10 ** ((level - LEVEL_DBM) / 20), out / f"counts_{level:g}dBm",
                                   args.steady_bits, args.wakeups, args.jobs)
                bound, (rf, fs, sign), kind = ber.worst(rows)
                print(f"sweep {level:g} {bound:.4e} {kind.replace(' ', '_')} {rf} {fs} {sign}")
            return 0

        counted = {}
        for name, level in (("ber", LEVEL_DBM), ("ber_66", STRETCH_DBM)):
            rows = count_level(parameters, 10 ** ((level - LEVEL_DBM) / 20), out / f"counts_{name}", args.steady_bits, args.wakeups, args.jobs)
            note(f"error counts at {level:g} dBm (95% upper bounds, Clopper-Pearson):")
            note(quiet_report(rows))
            counted[name] = ber.worst(rows)
            falses = sum(counts["steady_false_ones"] + counts["wake_false_ones"] for _, counts in rows)
            errors_total = sum(counts["steady_errors"] + counts["wake_errors"] for _, counts in rows)
            derived[f"{name}_errors"] = errors_total
            derived[f"{name}_false_ones"] = falses

        # THRESHOLD WINDOW
        # The split's spread is an estimate, with vref's spread a recorded figure.
        vref = read_record(VREF_RECORD, corner, {"sigma": float, "run": str})
        spread = threshold_spread(ROOT / "cells", coefficients, op, vref["sigma"])
        note("threshold split, an ESTIMATE, relative one sigma:")
        for name, value in spread.items():
            note(f"  {name:32s} {value * 100:7.3f} %")
        note(f"  vref from {vref['run']}")
        window = window_terms(parameters, derived, noise, spread)
        window["offset_3sigma_v"] = parameters["offset_3sigma_v"]
        signal_factor, noise_factor, reasons = window_factors(window)
        note(window_table(window, signal_factor, noise_factor, reasons))

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

        figures = {
            "ber": counted["ber"][0],
            "ber_66": counted["ber_66"][0],
            "gain_error_db": max(abs(value) for value in errors.values()),
            "gain_error_30_db": errors[30], "gain_error_60_db": errors[60], "gain_error_90_db": errors[90],
            "vin_902_mv": parameters["rf_amplitude_v"]["902"] * 1e3,
            "vin_915_mv": parameters["rf_amplitude_v"]["915"] * 1e3,
            "vin_928_mv": parameters["rf_amplitude_v"]["928"] * 1e3,
            "track_bandwidth_mhz": parameters["track_bandwidth_hz"] / 1e6,
            "track_bandwidth_ac_mhz": derived["track_bandwidth_ac_hz"] / 1e6,
            "if_stage_gain_db": parameters["if_stage_gain_db"],
            "if_highpass_mhz": parameters["if_highpass_hz"] / 1e6,
            "if4_highpass_mhz": parameters["if4_highpass_hz"] / 1e6,
            "if_lowpass_mhz": parameters["if_lowpass_hz"] / 1e6,
            "feedthrough_mv": parameters["feedthrough_v"] * 1e3,
            "detector_gain": parameters["detector_gain"],
            "detector_knee_mv": parameters["detector_knee_v"] * 1e3,
            "detector_bandwidth_mhz": parameters["detector_bandwidth_hz"] / 1e6,
            "bbamp_gain": parameters["bbamp_gain"],
            "bbamp_bandwidth_mhz": parameters["bbamp_bandwidth_hz"] / 1e6,
            "threshold_mv": parameters["threshold_v"] * 1e3,
            "replica_threshold_mv": derived["replica_threshold_v"] * 1e3,
            "bbamp_threshold_mv": derived["bbamp_threshold_v"] * 1e3,
            "threshold_amplitude_mv": window["threshold_amplitude_v"] * 1e3,
            "offset_3sigma_mv": parameters["offset_3sigma_v"] * 1e3,
            "offset_3sigma_estimate_mv": 3 * sigma * 1e3,
            "offset_3sigma_quiet_mv": 3 * quiet["sigma_v"] * 1e3,
            "window_signal_mv": window["signal_v"] * 1e3,
            "window_signal_rf_mhz": window["signal_pair"][0],
            "window_signal_fs_mhz": window["signal_pair"][1],
            "threshold_3sigma_mv": window["threshold_3sigma_v"] * 1e3,
            "feedthrough_detected_mv": window["feedthrough_detected_v"] * 1e3,
            "window_signal_factor": signal_factor,
            "window_noise_factor": noise_factor,
            "start_time_us": parameters["start_time_s"] * 1e6,
            "ready_delay_us": parameters["ready_delay_s"] * 1e6,
            "sample_cap_pf": parameters["sample_cap_f"] * 1e12,
            "match_check_db": derived["match_check_db"],
            "detector_fit_rms": derived["detector_fit_rms"],
            "ber_errors": derived["ber_errors"], "ber_false_ones": derived["ber_false_ones"],
            "ber_66_errors": derived["ber_66_errors"], "ber_66_false_ones": derived["ber_66_false_ones"],
            **noise,
            "cpu_s": cpu,
            "wall_s": time.time() - started,
        }
        note("noise is an ESTIMATE (kT/Cs, the pins' noise weighed by the tracking response, the IF chain's .noise); "
             "see doc/design_notes.rst")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError, ValueError, RuntimeError, ArithmeticError, subprocess.SubprocessError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
