#!/usr/bin/env python3

import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

RF_MHZ = (902, 915, 928)
FS_MHZ = (192, 195, 198)
SIGNS = ("plus", "minus")
CONFIDENCE = 0.95
COUNT_KEYS = ("steady_errors", "steady_false_ones", "steady_bits", "wake_errors", "wake_false_ones", "wake_bits")
SIGNED_KEYS = ("steady_errors", "steady_false_ones", "wake_errors", "wake_false_ones")
SHARED_KEYS = ("steady_bits", "wake_bits")
BIT_SEED = 1


# CONFIDENCE BOUND

def _incomplete_beta_fraction(a, b, x):
    # Continued fraction of the regularized incomplete beta function, modified Lentz method
    tiny = 1e-300
    c = 1.0
    d = 1.0 - (a + b) * x / (a + 1.0)
    d = 1.0 / (d if abs(d) > tiny else tiny)
    fraction = d
    for m in range(1, 10000):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1.0 + numerator * d
            d = 1.0 / (d if abs(d) > tiny else tiny)
            c = 1.0 + numerator / c
            c = c if abs(c) > tiny else tiny
            fraction *= c * d
        if abs(c * d - 1.0) < 1e-15:
            return fraction
    raise ArithmeticError(f"incomplete beta did not converge at a={a} b={b} x={x}")


def incomplete_beta(a, b, x):
    if x <= 0.0:
        return 0.0
    if x >= 1.0:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x))
    if x < (a + 1.0) / (a + b + 2.0):
        return front * _incomplete_beta_fraction(a, b, x) / a
    return 1.0 - front * _incomplete_beta_fraction(b, a, 1.0 - x) / b


def binomial_cdf(errors, bits, rate):
    """P(X <= errors) for X binomial over `bits` trials at `rate`."""
    if errors >= bits:
        return 1.0
    return incomplete_beta(bits - errors, errors + 1, 1.0 - rate)


def upper_bound(errors, bits, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson upper bound of an error rate."""
    if not (isinstance(errors, int) and isinstance(bits, int)) or bits <= 0 or not 0 <= errors <= bits:
        raise ValueError(f"no error rate from {errors} errors in {bits} bits")
    if errors == bits:
        return 1.0
    alpha = 1.0 - confidence
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if binomial_cdf(errors, bits, middle) > alpha:
            low = middle
        else:
            high = middle
    return high


# HARNESS OUTPUT

def parse_counts(text, source="harness output"):
    """{sign: counts} from one harness run, which decides both signs of the offset on one signal path."""
    wanted = set(SHARED_KEYS) | {f"{key}_{sign}" for key in SIGNED_KEYS for sign in SIGNS}
    found = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        key, value = (part.strip() for part in line.split(" = ", 1))
        if key not in wanted:
            continue
        if key in found:
            raise ValueError(f"{source}: {key} appears twice")
        if not value.isdigit():
            raise ValueError(f"{source}: {key} = {value!r} is not a count")
        found[key] = int(value)
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    result = {}
    for sign in SIGNS:
        counts = {key: found[key] for key in SHARED_KEYS}
        counts.update({key: found[f"{key}_{sign}"] for key in SIGNED_KEYS})
        for kind in ("steady", "wake"):
            bits = counts[f"{kind}_bits"]
            if bits <= 0 or counts[f"{kind}_errors"] > bits or counts[f"{kind}_false_ones"] > counts[f"{kind}_errors"]:
                raise ValueError(f"{source}: {kind} counts at offset {sign} do not add up")
        result[sign] = counts
    return result


def bounds(counts):
    return {
        "steady": upper_bound(counts["steady_errors"], counts["steady_bits"]),
        "first bit": upper_bound(counts["wake_errors"], counts["wake_bits"]),
    }


def worst(rows):
    """rows: (name, counts). The largest bound and where it is, first such row on a tie."""
    found = None
    for name, counts in rows:
        for kind, bound in bounds(counts).items():
            if found is None or bound > found[0]:
                found = (bound, name, kind)
    if found is None:
        raise ValueError("no harness output to judge")
    return found


# PARAMETERS

# The model stops on a missing plusarg but cannot see one that it does not know, so names are checked here.
PARAMETERS = {
    "rf_amplitude_v", "track_window", "track_bandwidth_hz", "aperture_gain", "hold_noise_gain", "if_stage_gain_db", "if_highpass_hz",
    "if4_highpass_hz", "if_lowpass_hz",
    "feedthrough_v", "detector_gain", "detector_knee_v", "detector_bandwidth_hz", "bbamp_gain", "bbamp_bandwidth_hz",
    "threshold_v", "offset_3sigma_v", "start_time_s", "ready_delay_s", "temperature_k", "sample_cap_f",
    "source_noise_vhz", "if_noise_vhz", "noise_seed",
}


def load_parameters(path):
    with open(path, "rb") as handle:
        parameters = tomllib.load(handle)
    unknown = sorted(set(parameters) - PARAMETERS)
    if unknown:
        raise ValueError(f"{path}: unknown parameters {', '.join(unknown)}")
    if "offset_3sigma_v" not in parameters:
        raise ValueError(f"{path}: offset_3sigma_v is missing")
    return parameters


def plusargs(parameters, rf_mhz, fs_mhz, overrides=()):
    values = dict(parameters)
    for item in overrides:
        name, _, value = item.partition("=")
        if not value or name not in PARAMETERS:
            raise ValueError(f"override {item!r} is not name=value with a known name")
        values[name] = float(value)
    # the model decides at +offset_v and at -offset_v
    values["offset_v"] = values.pop("offset_3sigma_v")
    amplitude = values.get("rf_amplitude_v")
    if isinstance(amplitude, dict):
        # The match passes each band edge at its own level.
        if str(rf_mhz) not in amplitude:
            raise ValueError(f"rf_amplitude_v has no level at {rf_mhz} MHz")
        values["rf_amplitude_v"] = amplitude[str(rf_mhz)]
    aperture = values.get("aperture_gain")
    if isinstance(aperture, dict):
        # The hold's aperture and the stages' roll-off depend on the IF, so each pair has its own.
        if f"{rf_mhz}_{fs_mhz}" not in aperture:
            raise ValueError(f"aperture_gain has no value for {rf_mhz} MHz at {fs_mhz} MHz")
        values["aperture_gain"] = aperture[f"{rf_mhz}_{fs_mhz}"]
    values["rf_hz"] = rf_mhz * 1e6
    values["fs_hz"] = fs_mhz * 1e6
    # $value$plusargs takes the first match, so each name is given once.
    return [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}" for name, value in values.items()]


def run_pair(harness, parameters, rf_mhz, fs_mhz, steady_bits, wakeups, overrides=()):
    command = [str(harness), "--steady-bits", str(steady_bits), "--wakeups", str(wakeups), "--bit-seed", str(BIT_SEED)]
    command += plusargs(parameters, rf_mhz, fs_mhz, overrides)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


# IF GAIN
# Tones of the if_gain bench, 5 fs - f_IF at 195 MHz

def parse_gain(text, source="harness output"):
    found = [line.split(" = ", 1)[1].strip() for line in text.splitlines() if line.startswith("if_gain_db = ")]
    if len(found) != 1:
        raise ValueError(f"{source}: expected one if_gain_db line, found {len(found)}")
    try:
        gain = float(found[0])
    except ValueError:
        raise ValueError(f"{source}: if_gain_db = {found[0]!r} is not a number") from None
    if not math.isfinite(gain):
        raise ValueError(f"{source}: if_gain_db is {gain}")
    return gain


def if_gain_db(harness, parameters, if_mhz, fs_mhz=195, overrides=()):
    rf_mhz = 5 * fs_mhz - if_mhz
    command = [str(harness), "--if-hz", repr(if_mhz * 1e6)]
    # The level table is keyed by the band's frequencies, so the tone's level is given here.
    values = dict(parameters)
    if isinstance(values.get("rf_amplitude_v"), dict):
        values["rf_amplitude_v"] = values["rf_amplitude_v"]["915"]
    command += plusargs(values, rf_mhz, fs_mhz, overrides)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return parse_gain(result.stdout)


def log_name(rf_mhz, fs_mhz):
    return f"rf{rf_mhz}_fs{fs_mhz}.log"


def pairs():
    return [(rf, fs) for rf in RF_MHZ for fs in FS_MHZ]


def read_folder(folder):
    """Rows ((rf, fs, sign), counts), both signs of every pair, each sign with its own counts and bounds."""
    rows = []
    for rf, fs in pairs():
        path = Path(folder) / log_name(rf, fs)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        both = parse_counts(path.read_text(), str(path))
        rows += [((rf, fs, sign), both[sign]) for sign in SIGNS]
    return rows


def report(rows):
    print(f"{'RF MHz':>6} {'fs MHz':>6} {'offset':>6} {'steady':>13} {'bound':>9} {'first bit':>13} {'bound':>9}")
    for (rf, fs, sign), counts in rows:
        limits = bounds(counts)
        print(f"{rf:>6} {fs:>6} {sign:>6} "
              f"{counts['steady_errors']:>6}/{counts['steady_bits']:<6} {limits['steady']:9.3e} "
              f"{counts['wake_errors']:>6}/{counts['wake_bits']:<6} {limits['first bit']:9.3e}")
    bound, (rf, fs, sign), kind = worst(rows)
    print(f"worst: {kind} at {rf} MHz RF, {fs} MHz clock, offset {sign} 3 sigma")
    print(f"ber = {bound:.4e}")
    return bound


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bit error rate of the petwake model over the nine pairs of RF and clock frequency")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="run the harness for every pair, then report")
    run.add_argument("--harness", required=True)
    run.add_argument("--params", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--steady-bits", type=int, default=20000)
    run.add_argument("--wakeups", type=int, default=20000)
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")

    read = commands.add_parser("read", help="report from the harness outputs of an earlier run")
    read.add_argument("folder")

    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            parameters = load_parameters(args.params)
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)

            def one(pair):
                rf, fs = pair
                text = run_pair(args.harness, parameters, rf, fs, args.steady_bits, args.wakeups, args.set)
                (folder / log_name(rf, fs)).write_text(text)

            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                list(pool.map(one, pairs()))
            rows = read_folder(folder)
        else:
            rows = read_folder(args.folder)
        report(rows)
    except (OSError, ValueError, RuntimeError, ArithmeticError) as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
