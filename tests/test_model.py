import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "tests" / "cases" / "model" / "chain.toml"
HARNESS = ROOT / "build" / "model" / "petwake_model"
sys.path.insert(0, str(ROOT / "scripts"))

import ber  # noqa: E402

STEADY_BITS = 2000
WAKEUPS = 500


@pytest.fixture(scope="module")
def harness():
    subprocess.run(["make", "-C", str(ROOT), "model"], check=True, capture_output=True, text=True)
    return HARNESS


def run(harness, rf_mhz=915, fs_mhz=195, **settings):
    """Counts of one run by sign of the offset."""
    parameters = ber.load_parameters(CHAIN)
    overrides = [f"{name}={value}" for name, value in settings.items()]
    text = ber.run_pair(harness, parameters, rf_mhz, fs_mhz, STEADY_BITS, WAKEUPS, overrides)
    return ber.parse_counts(text)


@pytest.mark.parametrize("rf_mhz, fs_mhz", [(902, 198), (928, 192)])
def test_strong_input_gives_no_errors(harness, rf_mhz, fs_mhz):
    # -50 dBm at the sampler input, the level of the response bench
    both = run(harness, rf_mhz, fs_mhz, rf_amplitude_v=6.3e-3)
    for sign in ber.SIGNS:
        assert both[sign]["steady_errors"] == 0
        assert both[sign]["wake_errors"] == 0


def test_no_rf_gives_no_false_ones(harness):
    counts = run(harness, rf_amplitude_v=0.0)["plus"]
    assert counts["steady_false_ones"] == 0
    assert counts["wake_false_ones"] == 0
    # Every 1 bit is missed, so about half the bits err.
    assert 0.4 * STEADY_BITS < counts["steady_errors"] < 0.6 * STEADY_BITS


def test_no_threshold_gives_false_ones(harness):
    counts = run(harness, threshold_v=0.0)["plus"]
    assert counts["steady_false_ones"] > 0.4 * STEADY_BITS
    assert counts["wake_false_ones"] > 0.4 * WAKEUPS


def test_offset_sign(harness):
    # Without RF this case detects about 2.5 mV of noise, so a 9 mV offset against a 10 mV threshold
    # crosses it only when the offset adds to the signal. Both decisions come from the same run.
    both = run(harness, rf_amplitude_v=0.0, threshold_v=0.010, offset_3sigma_v=0.009)
    assert both["plus"]["steady_false_ones"] > 0.4 * STEADY_BITS
    assert both["minus"]["steady_false_ones"] == 0


def test_decisions_share_the_chain(harness):
    # With no offset the two decisions see the same comparator input, so they count alike, errors included.
    both = run(harness, rf_amplitude_v=0.8e-3, offset_3sigma_v=0.0)
    assert both["plus"] == both["minus"]
    assert both["plus"]["steady_errors"] > 0


def test_late_ready_loses_first_bit(harness):
    # With ready at 4.5 us the 13-cycle hold-off ends after 5 us, so every first 1 bit reads 0.
    counts = run(harness, ready_delay_s=4.5e-6)["plus"]
    assert counts["steady_errors"] == 0
    assert counts["wake_false_ones"] == 0
    assert 0.4 * WAKEUPS < counts["wake_errors"] < 0.6 * WAKEUPS


@pytest.mark.parametrize("name", ["threshold_v", "if4_highpass_hz"])
def test_missing_parameter_fails(harness, name):
    parameters = ber.load_parameters(CHAIN)
    del parameters[name]
    with pytest.raises(RuntimeError, match=name):
        ber.run_pair(harness, parameters, 915, 195, 10, 1)


def test_missing_count_option_fails(harness):
    result = subprocess.run([str(harness), "--steady-bits", "10"], capture_output=True, text=True)
    assert result.returncode != 0


def test_sensitivity_edge(harness):
    # The case puts 0.61 x 46 dB on the IF, so 1.0 mV gives about 120 mV peak at IF4 and detects close to
    # the 15 mV threshold. Half or twice the chain gain moves one of these two levels across it.
    above = run(harness, rf_amplitude_v=1.6e-3, offset_3sigma_v=0.0)["plus"]
    below = run(harness, rf_amplitude_v=0.7e-3, offset_3sigma_v=0.0)["plus"]
    assert above["steady_errors"] == 0
    assert below["steady_false_ones"] == 0
    assert below["steady_errors"] > 0.4 * STEADY_BITS


# IF GAIN

def expected_gain_db(parameters, if_hz, fs_hz=195e6):
    # The model's equations in the frequency domain: alias gain of the first-order track-and-hold,
    # then four stages of mid-period high-pass, gain and low-pass.
    rf_hz = 5 * fs_hz - if_hz
    delay = cmath.exp(-2j * math.pi * if_hz / fs_hz)
    track = parameters["track_bandwidth_hz"]
    window = parameters["track_window"] / fs_hz
    memory = math.exp(-2 * math.pi * track * window)
    alias = abs(1 - memory * cmath.exp(-2j * math.pi * rf_hz * window)) / abs(1 - memory * delay)
    alias /= math.sqrt(1 + (rf_hz / track) ** 2)
    pole = math.exp(-2 * math.pi * parameters["if_lowpass_hz"] / fs_hz)
    chain = 1.0
    for corner in (parameters["if_highpass_hz"],) * 3 + (parameters["if4_highpass_hz"],):
        coupling = math.exp(-2 * math.pi * corner / fs_hz)
        stage = math.sqrt(coupling) * abs((1 - delay) / (1 - coupling * delay))
        chain *= stage * 10 ** (parameters["if_stage_gain_db"] / 20) * (1 - pole) / abs(1 - pole * delay)
    return 20 * math.log10(parameters["aperture_gain"] * alias * chain)


@pytest.mark.parametrize("if_mhz", [30, 90])
def test_if_gain_follows_equations(harness, if_mhz):
    parameters = ber.load_parameters(CHAIN)
    expected = expected_gain_db(parameters, if_mhz * 1e6)
    assert 40 < expected < 43
    assert ber.if_gain_db(harness, parameters, if_mhz) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("if_mhz", [30, 90])
def test_if4_low_band_cut(harness, if_mhz):
    # A 10 MHz corner on IF4 alone takes about 0.5 dB at 30 MHz IF and little at 90 MHz, as the equations say.
    parameters = ber.load_parameters(CHAIN)
    parameters["if4_highpass_hz"] = 10e6
    expected = expected_gain_db(parameters, if_mhz * 1e6)
    gain = ber.if_gain_db(harness, parameters, if_mhz)
    assert gain == pytest.approx(expected, abs=0.1)
    flat = ber.if_gain_db(harness, ber.load_parameters(CHAIN), if_mhz)
    assert 0.02 < flat - gain < 0.8


def test_if_gain_tracks_stage_gain(harness):
    parameters = ber.load_parameters(CHAIN)
    low = ber.if_gain_db(harness, parameters, 60, overrides=["if_stage_gain_db=10.0"])
    high = ber.if_gain_db(harness, parameters, 60)
    assert high - low == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("text", ["", "if_gain_db = nan\n", "if_gain_db = 41.2\nif_gain_db = 41.3\n", "if_gain_db = 4l.2\n"])
def test_garbled_gain_fails(text):
    with pytest.raises(ValueError):
        ber.parse_gain(text)


def test_window_amplitude_matches_the_harness(harness):
    # The bench's window reads the IF4 tone from the model's equations; the harness measures the same tone.
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_bench

    parameters = ber.load_parameters(CHAIN)
    parameters["if4_highpass_hz"] = 10e6
    parameters["rf_amplitude_v"] = {"902": 2e-3, "915": 2e-3, "928": 2e-3}
    parameters["aperture_gain"] = {f"{rf}_{fs}": 0.6 for rf in ber.RF_MHZ for fs in ber.FS_MHZ}
    amplitude = model_bench.if4_amplitude(parameters, 915, 195)
    measured = ber.if_gain_db(harness, parameters, 60)
    assert 20 * math.log10(amplitude / 2e-3) == pytest.approx(measured, abs=0.1)
