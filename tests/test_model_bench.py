import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
sys.path.insert(0, str(ROOT / "scripts"))

import ber  # noqa: E402
import ber_sweep  # noqa: E402
import model_bench as bench  # noqa: E402

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# READING DECKS

def test_values_are_read_with_and_without_measure_columns():
    text = (CASES / "chain.log").read_text()
    values = bench.parse_values(text, ["vin_915_v", "out_60_v", "threshold_v"], "case")
    assert values == {"vin_915_v": 0.000972305, "out_60_v": 0.119597, "threshold_v": 1.317576e-02}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("out_60_v = 0.119597", ""),                      # missing
    lambda text: text.replace("out_60_v = 0.119597", "out_60_v = 0.1l9597"),   # garbled
    lambda text: text.replace("out_60_v = 0.119597", "out_60_v = nan"),        # not finite
    lambda text: text + "out_60_v = 0.2\n",                                    # twice
])
def test_bad_values_fail(edit):
    text = edit((CASES / "chain.log").read_text())
    with pytest.raises(bench.BenchError):
        bench.parse_values(text, ["vin_915_v", "out_60_v"], "case")


def test_errors_in_a_log_are_found():
    assert bench.log_errors((CASES / "chain.log").read_text()) == []
    assert bench.log_errors("Error: unknown subckt: xmatch\n")
    assert bench.log_errors(" meas ac cs_y find cs_admittance at=1e6 failed!\n")
    assert bench.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_deck_gets_header_cells_and_kit_cells():
    text = bench.deck_text(CASES / "deck.sp", "/h/header.spice", "/h/cells.spice", "/k/stdcell.spice", {"r_side": "2k"})
    lines = text.splitlines()
    assert lines[:5] == ["* title of a small deck", '.include "/h/header.spice"', '.include "/h/cells.spice"',
                         '.include "/k/stdcell.spice"', ".param r_side=2k"]
    assert ".include cells/bbamp.spice" not in text and ".include sg13g2_stdcell.spice" not in text
    assert f".include {ROOT}/benches/match.spice" in text


def test_noise_spectrum_integrates():
    rows = bench.read_columns(CASES / "noise.txt", 2)
    power = bench.integrate([row[0] for row in rows], [row[1] ** 2 for row in rows])
    assert power == pytest.approx(1e-16 * 10e6)


def test_short_or_garbled_spectrum_fails(tmp_path):
    (tmp_path / "short.txt").write_text(" 1e6 1e-8\n 2e6 1e-8\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "short.txt", 2)
    text = (CASES / "noise.txt").read_text().replace("1.0000000000e-08", "nan", 1)
    (tmp_path / "nan.txt").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "nan.txt", 2)


# FITS

def cascade_db(f_hz, gain_db, highpass_hz, lowpass_hz):
    return bench.STAGES * (gain_db + 20 * math.log10(abs(bench.ct_stage(f_hz, highpass_hz, lowpass_hz))))


def edge(function, low, high, level):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) - level) * (function(low) - level) > 0:
            low = middle
        else:
            high = middle
    return middle


def test_stage_corners_from_cascade_edges():
    highpass, lowpass = 1.5e6, 220e6
    response = lambda f: cascade_db(f, 12.0, highpass, lowpass)  # noqa: E731
    peak = response(math.sqrt(highpass * lowpass))
    low_edge = edge(response, 1e4, 1e7, peak - 3)
    high_edge = edge(response, 3e7, 1e10, peak - 3)
    fitted = bench.stage_poles(low_edge, high_edge)
    assert fitted[0] == pytest.approx(highpass, rel=0.01)
    assert fitted[1] == pytest.approx(lowpass, rel=0.01)
    gains = {f: cascade_db(f * 1e6, 12.0, highpass, lowpass) for f in (30, 60, 90)}
    assert bench.stage_gain_db(gains, *fitted) == pytest.approx(12.0, abs=0.02)


def test_band_edges_must_make_a_band():
    with pytest.raises(bench.BenchError):
        bench.stage_poles(100e6, 3e6)


def test_hold_aperture():
    assert bench.hold_aperture(0.0, 195e6) == pytest.approx(0.75)
    x = math.pi * 60e6 * 0.75 / 195e6
    assert bench.hold_aperture(60e6, 195e6) == pytest.approx(0.75 * math.sin(x) / x)


def test_track_bandwidth_round_trip():
    for track_hz in (400e6, 740e6, 2e9):
        target = bench.alias_gain(915e6, 195e6, track_hz) * bench.hold_aperture(60e6, 195e6)
        assert bench.fit_track_bandwidth(target, 915e6, 195e6) == pytest.approx(track_hz, rel=1e-6)


def test_track_bandwidth_out_of_reach_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_track_bandwidth(0.9, 915e6, 195e6)


def test_aperture_gain_falls_with_the_if():
    gains = [bench.aperture_gain(f * 1e6, 195e6, 220e6) for f in (30, 60, 90)]
    assert 0.75 > gains[0] > gains[1] > gains[2] > 0.4
    # without roll-off it is the hold's aperture alone
    assert bench.aperture_gain(60e6, 195e6, 1e15) == pytest.approx(bench.hold_aperture(60e6, 195e6), rel=1e-6)


def test_sequence_noise_gain_scales_with_stage_gain():
    parameters = {"if_stage_gain_db": 0.0, "if_highpass_hz": 1.5e6, "if4_highpass_hz": 1.5e6, "if_lowpass_hz": 220e6}
    unity = bench.sequence_noise_gain(parameters, 195e6)
    assert 0.5 < unity < 1.0
    parameters["if_stage_gain_db"] = 20.0
    assert bench.sequence_noise_gain(parameters, 195e6) == pytest.approx(1e4 * unity, rel=1e-9)


def test_detector_law_round_trip():
    gain, knee = 2.8, 0.33
    levels = {a * 1e-3: bench.detector_mean(a * 1e-3, gain, knee) for a in bench.DETECTOR_LEVELS_MV}
    fitted_gain, fitted_knee, error = bench.fit_detector(levels)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_knee == pytest.approx(knee, rel=1e-3)
    assert error < 1e-4


def test_small_signal_detector_is_square_law():
    # far below the knee the mean of g x^2 over a sine is g A^2 / 2
    assert bench.detector_mean(1e-3, 2.0, 1e3) == pytest.approx(1e-6, rel=1e-5)


@pytest.mark.parametrize("levels", [{0.1: 0.01, 0.2: 0.005}, {0.1: 0.01, 0.2: -0.02}])
def test_detector_levels_that_do_not_rise_fail(levels):
    with pytest.raises(bench.BenchError):
        bench.fit_detector(levels)


# OFFSET ESTIMATE

OPERATING_POINT = {"first_stage_gain_db": 7.37, "sink_gm_id": 8.6, "detector_gm_id": 25.0, "first_stage_gm_id": 26.0,
                   "bbamp_gain": 7.3, "reference_mirror_gm_id": 6.0, "string_sink_gm_id": 5.0}
COEFFICIENTS = {"a_vt": 3.9e-3, "a_beta": 0.005, "a_vt_p": 2.2e-3, "a_beta_p": 0.0033, "a_r": 0.015}


def test_offset_terms_follow_pelgrom():
    terms = bench.offset_terms(ROOT / "cells", COEFFICIENTS, OPERATING_POINT)
    # two 32 um x 1 um detector devices against two replica devices of the same size
    assert terms["detector pair against replica"] == pytest.approx(3.9e-3 * math.sqrt(2 / 64))
    # bbamp's 32 um x 2 um input pair, with the current-factor term carried through gm/Id
    assert terms["bbamp input pair"] == pytest.approx(math.hypot(3.9e-3 * math.sqrt(2 / 64), 0.005 * math.sqrt(2 / 64) / 26.0))
    # the threshold is the replica's, so bbamp has no threshold mirror to count
    assert not any("threshold" in name for name in terms)
    total = 3 * math.sqrt(sum(value ** 2 for value in terms.values()))
    assert 2e-3 < total < 4.5e-3


def test_offset_estimate_follows_the_cells(tmp_path):
    for name in ("envdet", "bbamp", "comparator"):
        (tmp_path / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    text = (tmp_path / "bbamp.spice").read_text().replace("XM1a mid1n sig tail1 vss sg13_lv_nmos w=32u l=2u",
                                                            "XM1a mid1n sig tail1 vss sg13_lv_nmos w=4u l=2u")
    assert text != (ROOT / "cells" / "bbamp.spice").read_text()
    (tmp_path / "bbamp.spice").write_text(text)
    smaller = bench.offset_terms(tmp_path, COEFFICIENTS, OPERATING_POINT)["bbamp input pair"]
    assert smaller > bench.offset_terms(ROOT / "cells", COEFFICIENTS, OPERATING_POINT)["bbamp input pair"]


def test_missing_device_fails(tmp_path):
    for name in ("envdet", "bbamp", "comparator"):
        (tmp_path / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    (tmp_path / "comparator.spice").write_text("* no devices\n")
    with pytest.raises(bench.BenchError):
        bench.offset_terms(tmp_path, COEFFICIENTS, OPERATING_POINT)


def test_threshold_spread_follows_the_cells():
    spread = bench.threshold_spread(ROOT / "cells", COEFFICIENTS, OPERATING_POINT, 0.02)
    assert spread["vref"] == 0.02
    # the string (two 2 um x 57 um rppd) against vref's resistor (two 0.5 um x 78 um)
    assert spread["string against vref's resistor"] == pytest.approx(0.015 * math.sqrt(1 / 228 + 1 / 78))
    # envdet's 4 um x 8 um string sink against its 4 um x 8 um diode
    assert spread["envdet string sink"] == pytest.approx(math.hypot(5.0 * 3.9e-3, 0.005) * math.sqrt(2 / 32))
    # the bandgap's two 6 um x 4 um units against the 18 um x 4 um vref branch, PMOS coefficients
    assert spread["bandgap reference mirror"] == pytest.approx(math.hypot(6.0 * 2.2e-3, 0.0033) * math.sqrt(1 / 48 + 1 / 72))


def test_threshold_spread_without_a_string_fails(tmp_path):
    for name in ("bandgap", "envdet"):
        (tmp_path / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    text = (tmp_path / "envdet.spice").read_text().replace("XRs1 ", "XRx1 ")
    (tmp_path / "envdet.spice").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.threshold_spread(tmp_path, COEFFICIENTS, OPERATING_POINT, 0.02)


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="needs the kit's ngspice models")
def test_kit_coefficients():
    coefficients = bench.matching_coefficients(KIT_MODELS)
    assert coefficients["a_vt"] == pytest.approx(3.9e-3)
    assert coefficients["a_beta"] == pytest.approx(0.005)
    assert coefficients["a_vt_p"] == pytest.approx(2.2e-3) and coefficients["a_beta_p"] == pytest.approx(0.0033)
    assert 0 < coefficients["a_r"] < 0.1


# PARAMETER SET

def test_parameter_set_round_trip(tmp_path):
    parameters = ber.load_parameters(ROOT / "tests" / "cases" / "model" / "chain.toml")
    parameters["rf_amplitude_v"] = {"902": 2.7e-3, "915": 3.0e-3, "928": 3.1e-3}
    parameters["aperture_gain"] = {f"{rf}_{fs}": 0.6 for rf in ber.RF_MHZ for fs in ber.FS_MHZ}
    bench.write_parameters(tmp_path / "parameters.toml", parameters)
    read = ber.load_parameters(tmp_path / "parameters.toml")
    assert read == parameters
    args = ber.plusargs(read, 902, 198)
    assert "+aperture_gain=0.6" in args and "+rf_amplitude_v=0.0027" in args
    with pytest.raises(ValueError):
        ber.plusargs(read, 902, 196)


# SWEEP

def counts(steady_errors=0, wake_errors=0, false_ones=0, bits=20000):
    return {"steady_errors": steady_errors, "steady_false_ones": false_ones, "steady_bits": bits,
            "wake_errors": wake_errors, "wake_false_ones": 0, "wake_bits": bits}


def test_sweep_row_keeps_the_worst_pair():
    rows = [((902, 192, "plus"), counts()), ((928, 198, "minus"), counts(wake_errors=30)), ((915, 195, "plus"), counts(5, 0, 5))]
    entry = ber_sweep.row("tt", -66.0, rows)
    assert entry["worst_rf_mhz"] == 928 and entry["worst_fs_mhz"] == 198 and entry["worst_offset"] == "minus"
    assert entry["worst_kind"] == "first_bit"
    assert entry["errors"] == 35 and entry["false_ones"] == 5 and entry["bits"] == 120000
    assert float(entry["ber_bound"]) == pytest.approx(ber.upper_bound(30, 20000), rel=1e-3)


def test_sweep_csv_says_it_is_generated(tmp_path):
    rows = [ber_sweep.row("tt", -60.0, [((902, 192, "plus"), counts())])]
    ber_sweep.write_csv(tmp_path / "sweep.csv", ber_sweep.header_line(["tt: x.toml"], "abc1234"), rows)
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make ber-sweep (scripts/ber_sweep.py) on commit abc1234")
    assert lines[1] == ",".join(ber_sweep.COLUMNS)
    assert lines[2] == f"tt,-60,{ber.upper_bound(0, 20000):.4e},steady,902,192,plus,0,0,40000"


def test_sweep_levels():
    assert ber_sweep.parse_levels("-72,-70") == [-72.0, -70.0]
    assert ber_sweep.LEVELS_DBM[0] == -72 and ber_sweep.LEVELS_DBM[-1] == -56
    with pytest.raises(ValueError):
        ber_sweep.parse_levels(",")


def test_report_prints_no_figure():
    rows = [((902, 192, "plus"), counts()), ((928, 198, "minus"), counts(wake_errors=3))]
    text = bench.quiet_report(rows)
    assert "928" in text and "worst" in text
    assert not any(bench.VALUE.match(line) for line in text.splitlines())


def test_hold_noise_gain_without_filtering_is_the_held_fraction():
    # a sample held for 3/4 of the period carries 3/4 of its power into a flat chain
    flat = {"if_stage_gain_db": 0.0, "if_highpass_hz": 1.0, "if4_highpass_hz": 1.0, "if_lowpass_hz": 1e15}
    assert bench.hold_noise_gain(flat, 195e6) == pytest.approx(math.sqrt(0.75), rel=2e-3)


def test_hold_noise_gain_with_the_stages_roll_off():
    stages = {"if_stage_gain_db": 12.63, "if_highpass_hz": 1.53e6, "if4_highpass_hz": 1.53e6, "if_lowpass_hz": 223.7e6}
    assert 0.6 < bench.hold_noise_gain(stages, 195e6) < 0.75


def test_counts_have_distinct_fixed_seeds():
    seeds = [bench.pair_seed(1, index) for index in range(len(ber.pairs()))]
    assert len(set(seeds)) == 9 and seeds[0] == 1


def test_bench_needs_the_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_HEADER" in captured.err and captured.out == ""


# IF4'S OWN LOW-BAND CUT

def test_if4_highpass_round_trip():
    # IF4 against IF3 is one stage, so its low edge sits close to its own corner
    for corner in (2e6, 10e6):
        edge = bench.lower_edge(lambda f: 20 * math.log10(abs(bench.ct_stage(f, corner, 250e6))), 1e3, 250e6)
        assert bench.fit_if4_highpass(edge, 250e6) == pytest.approx(corner, rel=1e-4)


def test_if4_highpass_too_close_to_the_low_pass_fails():
    with pytest.raises(bench.BenchError):
        bench.fit_if4_highpass(40e6, 250e6)


def test_band_fit_with_a_cut_on_if4():
    highpass, if4_highpass, lowpass, gain_db = 1.6e6, 10e6, 260e6, 12.5

    def if3_db(f):
        return 3 * (gain_db + 20 * math.log10(abs(bench.ct_stage(f, highpass, lowpass))))

    def if4_db(f):
        return 4 * gain_db + 20 * math.log10(abs(bench.chain_shape(f, highpass, if4_highpass, lowpass)))
    peak3 = if3_db(math.sqrt(highpass * lowpass))
    fitted_highpass, lowpass_3 = bench.stage_poles(edge(if3_db, 1e4, 1e7, peak3 - 3), edge(if3_db, 3e7, 1e10, peak3 - 3), 3)
    assert fitted_highpass == pytest.approx(highpass, rel=0.01) and lowpass_3 == pytest.approx(lowpass, rel=0.01)
    ratio_edge = bench.lower_edge(lambda f: if4_db(f) - if3_db(f), 1e3, 1e9)
    fitted_if4 = bench.fit_if4_highpass(ratio_edge, lowpass_3)
    assert fitted_if4 == pytest.approx(if4_highpass, rel=0.01)
    fitted_lowpass = bench.fit_lowpass(bench.upper_edge(if4_db, 1e5), fitted_highpass, fitted_if4)
    assert fitted_lowpass == pytest.approx(lowpass, rel=0.01)
    gains = {f: if4_db(f * 1e6) for f in (30, 60, 90)}
    assert bench.stage_gain_db(gains, fitted_highpass, fitted_lowpass, fitted_if4) == pytest.approx(gain_db, abs=0.02)
    # taking IF4's corner for one of the others' would misread the 30 MHz gain by about 0.4 dB
    assert abs(bench.stage_gain_db({30: gains[30]}, highpass, lowpass) - gain_db) > 0.08


def test_sequence_noise_gain_falls_with_the_if4_cut():
    parameters = {"if_stage_gain_db": 0.0, "if_highpass_hz": 1.5e6, "if4_highpass_hz": 1.5e6, "if_lowpass_hz": 220e6}
    wide = bench.sequence_noise_gain(parameters, 195e6)
    parameters["if4_highpass_hz"] = 10e6
    assert 0.8 * wide < bench.sequence_noise_gain(parameters, 195e6) < wide


# THRESHOLD WINDOW

def test_threshold_amplitude_round_trip():
    # far below the knee the mean is g A^2 / 2
    assert bench.threshold_amplitude(2.0 * 0.05 ** 2 / 2, 2.0, 1e3) == pytest.approx(0.05, rel=1e-4)
    for amplitude in (0.08, 0.125, 0.3):
        level = bench.detector_mean(amplitude, 3.0, 0.25)
        assert bench.threshold_amplitude(level, 3.0, 0.25) == pytest.approx(amplitude, rel=1e-6)


@pytest.mark.parametrize("threshold", [0.0, -0.01, 50.0])
def test_threshold_out_of_the_law_fails(threshold):
    with pytest.raises(bench.BenchError):
        bench.threshold_amplitude(threshold, 3.0, 0.25)


def test_law_exponent():
    assert bench.law_exponent(1e-5, 3.0, 0.3) == pytest.approx(2.0, abs=1e-3)
    assert bench.law_exponent(300.0, 3.0, 0.3) == pytest.approx(1.0, abs=0.01)
    assert 1.5 < bench.law_exponent(0.125, 3.0, 0.3) < 1.9


def test_detected_feedthrough_is_the_law_of_its_mean_square():
    assert bench.detector_law(0.01 ** 2 / 2, 3.0, 1e6) == pytest.approx(1.5e-4, rel=1e-5)
    assert bench.detector_law(1.0, 2.0, 1.0) == pytest.approx(1.0)


def window_parameters(levels):
    parameters = ber.load_parameters(ROOT / "tests" / "cases" / "model" / "chain.toml")
    parameters["rf_amplitude_v"] = levels
    parameters["aperture_gain"] = {f"{rf}_{fs}": 0.6 for rf in ber.RF_MHZ for fs in ber.FS_MHZ}
    return parameters


def test_weakest_signal_in_both_orders():
    for weak in ("902", "928"):
        levels = {"902": 2e-3, "915": 2e-3, "928": 2e-3}
        levels[weak] = 1.5e-3
        level, (rf, fs) = bench.weakest_signal(window_parameters(levels))
        assert str(rf) == weak
        # the weaker tone detects to about (1.5 / 2)^2 of the others
        others = [bench.detector_mean(bench.if4_amplitude(window_parameters(levels), int(r), f), 2.5, 0.3)
                  for r in levels if r != weak for f in ber.FS_MHZ]
        assert 0.4 < level / min(others) < 0.7


def test_if4_amplitude_follows_the_sampled_chain():
    parameters = window_parameters({"902": 2e-3, "915": 2e-3, "928": 2e-3})
    base = bench.if4_amplitude(parameters, 915, 195)
    parameters["if_stage_gain_db"] += 1.5
    assert bench.if4_amplitude(parameters, 915, 195) == pytest.approx(base * 10 ** (4 * 1.5 / 20), rel=1e-9)


WINDOW = {"signal_v": 0.040, "threshold_v": 0.020, "threshold_3sigma_v": 0.004, "noise_detected_v": 0.006,
          "feedthrough_detected_v": 0.001, "offset_3sigma_v": 0.005}


def test_window_factors_known_answer():
    signal_factor, noise_factor, reasons = bench.window_factors(WINDOW)
    assert signal_factor == pytest.approx(0.040 / 0.024)
    assert noise_factor == pytest.approx(0.020 / 0.012)
    assert reasons == []


def test_window_short_sides_name_their_reason():
    terms = dict(WINDOW, signal_v=0.030)
    _, _, reasons = bench.window_factors(terms)
    assert len(reasons) == 1 and reasons[0].startswith("signal side")
    for largest, name in (("noise_detected_v", "detected noise"), ("offset_3sigma_v", "3 sigma offset")):
        terms = dict(WINDOW, **{largest: 0.009})
        _, noise_factor, reasons = bench.window_factors(terms)
        assert noise_factor < bench.WINDOW_FACTOR
        assert len(reasons) == 1 and f"largest term {name}" in reasons[0]


def test_window_without_a_side_fails():
    with pytest.raises(bench.BenchError):
        bench.window_factors(dict(WINDOW, threshold_v=-0.004))


def test_share_below_a_corner():
    rows = bench.read_columns(CASES / "noise.txt", 2)
    frequencies, power = [row[0] for row in rows], [row[1] ** 2 for row in rows]
    # the case is white from 1 to 11 MHz
    assert bench.share_below(frequencies, power, 6e6) == pytest.approx(0.5, rel=1e-6)
    assert bench.share_below(frequencies, power, 3.5e6) == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.share_below(frequencies, power, 20e6)


# RECORDED SPREADS

def test_decision_offset_takes_the_larger_in_both_orders():
    assert bench.decision_offset(4.6e-3, 2.3e-3) == (pytest.approx(6.9e-3), "quiet")
    assert bench.decision_offset(8.0e-3, 2.3e-3) == (8.0e-3, "estimate")
    with pytest.raises(bench.BenchError):
        bench.decision_offset(4.6e-3, 0.0)


def test_committed_records_name_their_runs():
    for corner in ("tt", "ss_cold", "ff_hot", "ss_cold_high_supply", "ff_hot_low_supply", "ss_cold_bcs_passives",
                   "ff_hot_wcs_passives"):
        quiet = bench.read_record(bench.QUIET_RECORD, corner, {"sigma_v": float, "run": str})
        assert 3e-4 < quiet["sigma_v"] < 5e-3    # volts at sig - ref, not mV
        vref = bench.read_record(bench.VREF_RECORD, corner, {"sigma": float, "run": str})
        assert 0.005 < vref["sigma"] < 0.05


@pytest.mark.parametrize("text", [
    '[tt]\nsigma_v = 2.3e-3\n',                               # no run
    '[tt]\nsigma_v = "2.3e-3"\nrun = "quiet"\n',              # not a number
    '[tt]\nsigma_v = nan\nrun = "quiet"\n',                   # not finite
    '[ff_hot]\nsigma_v = 2.3e-3\nrun = "quiet"\n',            # no entry for the corner
    '[tt\nsigma_v = 2.3e-3\n',                                # garbled
])
def test_bad_record_fails(tmp_path, text):
    (tmp_path / "record.toml").write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_record(tmp_path / "record.toml", "tt", {"sigma_v": float, "run": str})


def test_missing_record_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_record(tmp_path / "none.toml", "tt", {"sigma_v": float, "run": str})


def test_start_up_folder_is_absolute(monkeypatch, tmp_path):
    # ngspice runs in each deck's folder, where a relative start-up folder would not be found
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    environment = bench.spice_environment("runs")
    folder = Path(environment["SPICE_USERINIT_DIR"])
    assert folder.is_absolute() and (folder / ".spiceinit").is_file()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
