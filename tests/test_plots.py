import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_ber  # noqa: E402
import plot_if_gain  # noqa: E402
import plot_response  # noqa: E402
import plot_vref  # noqa: E402
import spice_run  # noqa: E402


def write_waves(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{column[index]:.12e}" for column in columns.values()) for index in range(len(columns[names[0]]))]
    path.write_text("\n".join(rows) + "\n")


# CORNER HEADER AND DECK EDITS

def test_corner_header_of_run_deck():
    header = spice_run.corner_header(CASES / "run.sp")
    assert header.startswith(".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n")
    assert ".temp -40" in header and "cells.spice" not in header and "Vdd" not in header
    assert spice_run.header_vdd(header) == pytest.approx(1.08)


def test_header_without_cells_line_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text((CASES / "run.sp").read_text().replace(".include cells.spice\n", ""))
    with pytest.raises(spice_run.RunError):
        spice_run.corner_header(deck)


def test_mismatch_header_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text((CASES / "run.sp").read_text().replace("mos_ss", "mos_ss_mismatch"))
    with pytest.raises(spice_run.RunError):
        spice_run.corner_header(deck)


def test_insert_after_needs_one_anchor():
    deck = (CASES / "run.sp").read_text()
    edited = plot_vref.wave_deck(deck, "/tmp/waves.txt")
    rows = edited.split("\n")
    assert rows[rows.index("dc temp 85 -40 -5") + 3] == "wrdata /tmp/waves.txt v(vref)"
    with pytest.raises(spice_run.RunError):
        plot_vref.wave_deck(deck.replace("dc temp 85 -40 -5", "dc temp 85 -40 -5\ndc temp 85 -40 -5"), "/tmp/waves.txt")
    with pytest.raises(spice_run.RunError):
        plot_vref.wave_deck(deck.replace("dc temp 85 -40 -5", "dc temp 85 -40 -1"), "/tmp/waves.txt")


def test_log_with_error_fails():
    with pytest.raises(spice_run.RunError):
        spice_run.check_log("Doing analysis at TEMP = 27\nError: no such vector vout\n")
    with pytest.raises(spice_run.RunError):
        spice_run.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n")
    spice_run.check_log("Note: Simulation executed from .control section\n")


# WRDATA FILES

def test_wrdata_columns(tmp_path):
    write_waves(tmp_path / "w.txt", {"time": [0.0, 1e-9, 2e-9], "v(a)": [0.1, 0.2, 0.3], "v(b)": [1.0, 2.0, 3.0]})
    waves = spice_run.read_wrdata(tmp_path / "w.txt", ("time", "v(b)"))
    assert waves == {"time": [0.0, 1e-9, 2e-9], "v(b)": [1.0, 2.0, 3.0]}


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n1e-9 nan\n", "time v(a)\n0 1\n1e-9 x\n", "time v(c)\n0 1\n1 2\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(spice_run.RunError):
        spice_run.read_wrdata(tmp_path / "w.txt", ("time", "v(a)"))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice_run.RunError):
        spice_run.read_wrdata(tmp_path / "none.txt", ("time",))


# IF GAIN

def test_if_points_of_log():
    found = plot_if_gain.points((CASES / "if_sweep.log").read_text())
    assert [point[0] for point in found] == list(range(10, 100, 5))
    assert found[4][:2] == (30.0, 40.0)
    assert found[4][3] == pytest.approx(1300 * 10 ** (40 / 20) / 1000, rel=1e-5)


def test_least_gain_within_band_in_both_orders():
    found = plot_if_gain.points((CASES / "if_sweep.log").read_text())
    # 90 MHz reads 35.0 dB but lies outside the 32 to 88 MHz band, so 85 MHz is the least
    assert plot_if_gain.least_in_band(found) == (36.5, 85.0)
    assert plot_if_gain.least_in_band(list(reversed(found))) == (36.5, 85.0)
    assert plot_if_gain.least_in_band(found, (10, 95)) == (35.0, 90.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("point if_mhz=45 ", "point if_mhz=45,"),
    lambda text: text.replace("point if_mhz=45 gain_db=39.25", "point if_mhz=45 gain_db=nan"),
    lambda text: "\n".join(line for line in text.split("\n") if "if_mhz=60 " not in line),
    lambda text: text.replace("gain_db=40 ", "gain_db=46 "),
    lambda text: text + "error: fourier gave no spectrum of 200 bins\n",
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("point")),
])
def test_garbled_if_log_fails(edit):
    with pytest.raises((ValueError, spice_run.RunError)):
        plot_if_gain.points(edit((CASES / "if_sweep.log").read_text()))


def test_bench_points_of_if_gain_log():
    text = (CASES / "if_gain_bench.log").read_text()
    assert plot_if_gain.bench_points(text) == [(30, 41.9706), (60, 39.6931), (90, 36.2486)]
    with pytest.raises(spice_run.RunError):
        plot_if_gain.bench_points(text.replace("gain_60_db = 39.6931", "gain_60_db = failed"))
    with pytest.raises(spice_run.RunError):
        plot_if_gain.bench_points(text.replace("gain_90_db", "gain_9_db"))


def test_composed_if_deck():
    header = spice_run.corner_header(CASES / "run.sp")
    deck = plot_if_gain.compose(plot_if_gain.DECK.read_text(), header, "/tmp/ifcore.spice", "ss_cold")
    rows = deck.split("\n")
    assert rows[0] == "* if_sweep at ss_cold"
    assert rows.index('.include "/tmp/ifcore.spice"') < rows.index(f'.include "{spice_run.STDCELLS}"') < rows.index(".include cells/if_stage.spice")
    assert rows.index(".temp -40") < rows.index('.include "/tmp/ifcore.spice"')
    assert ".include cells/ifcore.spice" not in rows and ".include sg13g2_stdcell.spice" not in rows


def test_if_sweep_deck_tones_fall_on_bins():
    tones = [line.split() for line in plot_if_gain.DECK.read_text().split("\n") if line.startswith("Vtone")]
    frequencies = sorted(float(words[5]) for words in tones)
    assert [round(975 - frequency / 1e6) for frequency in frequencies] == list(reversed(plot_if_gain.IF_MHZ))


def test_tone_level_of_deck():
    deck = plot_if_gain.DECK.read_text()
    assert plot_if_gain.tone_dbm(deck) == pytest.approx(-78.0, abs=0.05)
    assert plot_if_gain.tone_dbm("Vtone1 a 0 sin(0 0.632m 915e6 1u 0 0)\n") == pytest.approx(-60.0, abs=0.01)
    assert plot_if_gain.tone_dbm("Vtone1 a 0 sin(0 1.264m 915e6 1u 0 0)\n") == pytest.approx(-54.0, abs=0.03)
    with pytest.raises(ValueError):
        plot_if_gain.tone_dbm("Vtone1 a 0 sin(0 0.632m 915e6 1u 0 0)\nVtone2 b a sin(0 0.316m 945e6 1u 0 0)\n")
    with pytest.raises(ValueError):
        plot_if_gain.tone_dbm("Vtone1 a 0 sin(0 632u 915e6 1u 0 0)\n")


# RESPONSE

def test_crossing_of_ramp():
    time = [index * 1e-9 for index in range(1001)]
    ramp = [1.2 * moment / 1e-6 for moment in time]
    assert plot_response.crossing(time, ramp, 0.6, True) == pytest.approx(0.5e-6, abs=1e-12)
    with pytest.raises(ValueError):
        plot_response.crossing(time, ramp, 0.6, False)
    with pytest.raises(ValueError):
        plot_response.crossing(time, ramp, 0.6, True, after=0.6e-6)


def burst_waves(rise_at, fall_at):
    # The envelope of benches/response.sp: 0 until 1.2 us, 1 from 1.21 to 2.2 us, 0 from 2.21 us
    time = [index * 1e-9 for index in range(3100)]
    envelope = [min(1.0, max(0.0, (moment - 1.2e-6) / 10e-9), max(0.0, (2.21e-6 - moment) / 10e-9)) for moment in time]
    data = [1.2 if rise_at <= moment < fall_at else 0.0 for moment in time]
    return {"time": time, "v(rf_env)": envelope, "v(data)": data}


def test_edges_of_burst():
    start, end, rise, fall = plot_response.edges(burst_waves(1.35e-6, 2.5e-6), 1.2)
    assert start == pytest.approx(1.2e-6, abs=1e-10)
    assert end == pytest.approx(2.2e-6, abs=1e-10)
    assert rise - start == pytest.approx(0.1495e-6, abs=1e-10)
    assert fall - end == pytest.approx(0.2995e-6, abs=1e-10)


def test_data_that_never_falls_fails():
    with pytest.raises(ValueError):
        plot_response.edges(burst_waves(1.35e-6, 9e-6), 1.2)


def test_envelope_of_stepped_carrier():
    step = 1e-11
    time = [index * step for index in range(200000)]
    carrier = [(3e-3 if moment < 1e-6 else 6e-3) * math.sin(2 * math.pi * 915e6 * moment) for moment in time]
    centres, peaks = plot_response.envelope(time, carrier, 10e-9)
    assert len(centres) == 199
    before = [peak for centre, peak in zip(centres, peaks) if centre < 0.98e-6]
    after = [peak for centre, peak in zip(centres, peaks) if centre > 1.02e-6]
    assert min(before) == pytest.approx(3e-3, rel=2e-3) and max(before) <= 3e-3
    assert min(after) == pytest.approx(6e-3, rel=2e-3) and max(after) <= 6e-3


def test_wave_deck_edits():
    deck = "* run\n.save v(data) v(rf_p)\n.control\nrun\nrusage time\n.endc\n"
    rows = plot_response.wave_deck(deck, "/tmp/w.txt").split("\n")
    assert rows[1].startswith(".save v(rf_env) ") and "v(xdut.bb_n)" in rows[1]
    assert rows[rows.index("run") + 3].startswith("wrdata /tmp/w.txt v(rf_env)")
    with pytest.raises(spice_run.RunError):
        plot_response.wave_deck(deck.replace("run\n", ""), "/tmp/w.txt")


# VREF

def linear_sweep(slope):
    temperatures = list(range(85, -45, -5))
    return {"temp-sweep": [float(t) for t in temperatures], "v(vref)": [0.6 + slope * (t - 22.5) for t in temperatures]}


def test_box_drift_of_linear_sweep():
    temperatures, values = plot_vref.curve(linear_sweep(60e-6))
    assert temperatures[0] == -40 and temperatures[-1] == 85
    assert values[0] < values[-1]
    # 7.5 mV over 125 C at 0.6 V
    assert plot_vref.box_ppm(temperatures, values) == pytest.approx(100.0, rel=1e-9)
    assert plot_vref.box_ppm(*plot_vref.curve(linear_sweep(-60e-6))) == pytest.approx(100.0, rel=1e-9)


def test_sweep_with_swapped_columns_fails():
    sweep = linear_sweep(60e-6)
    with pytest.raises(ValueError):
        plot_vref.curve({"temp-sweep": sweep["v(vref)"], "v(vref)": sweep["temp-sweep"]})
    with pytest.raises(ValueError):
        plot_vref.curve({"temp-sweep": sweep["temp-sweep"][:-1], "v(vref)": sweep["v(vref)"][:-1]})


# BIT ERROR RATE

def test_ber_sweep_worst_by_level():
    curves = plot_ber.worst_by_level(plot_ber.read_sweep(CASES / "ber_sweep.csv"))
    assert sorted(curves) == ["ss_cold", "tt"]
    assert [point[0] for point in curves["tt"]] == [-66.0, -63.0, -60.0]
    # At -60 dBm tt, 902 MHz with one error bounds higher than 915 MHz with none
    assert curves["tt"][2] == (-60.0, 1, 20000, 0.0002372)
    assert curves["ss_cold"][0] == (-66.0, 120, 20000, 0.006979)


def test_ber_worst_in_both_orders():
    rows = plot_ber.read_sweep(CASES / "ber_sweep.csv")
    pair = [row for row in rows if row["corner"] == "tt" and row["level_dbm"] == -60]
    for order in (pair, list(reversed(pair))):
        assert plot_ber.worst_by_level(order)["tt"] == [(-60.0, 1, 20000, 0.0002372)]


def test_missing_ber_sweep_fails(tmp_path, capsys):
    assert plot_ber.main([str(tmp_path / "ber_sweep.csv"), "-o", str(tmp_path / "ber.png")]) == 1
    assert "ber_sweep.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "ber.png").exists()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tt,915,-63,3,", "tt,915,-63,three,"),
    lambda text: text.replace("tt,915,-63,3,20000", "tt,915,-63,30000,20000"),
    lambda text: text.replace("tt,915,-63,3,20000,0.0003876", "tt,915,-63,3,20000,0.0001"),
    lambda text: text.replace("tt,915,-63,3,20000,0.0003876", "tt,915,-63,3,20000"),
    lambda text: text.replace("ber_bound", "note"),
    lambda text: text.replace("rf_mhz", "level_dbm"),
    lambda text: text.split("tt,915,-66")[0],
])
def test_garbled_ber_sweep_fails(tmp_path, edit):
    path = tmp_path / "ber_sweep.csv"
    path.write_text(edit((CASES / "ber_sweep.csv").read_text()))
    with pytest.raises(ValueError):
        plot_ber.read_sweep(path)


def test_ber_plot_is_written(tmp_path):
    assert plot_ber.main([str(CASES / "ber_sweep.csv"), "-o", str(tmp_path / "ber.png")]) == 0
    picture = (tmp_path / "ber.png").read_bytes()
    assert picture[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"Generated by scripts/plot_ber.py" in picture
