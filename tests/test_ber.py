import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import ber  # noqa: E402


def counts(steady_errors, wake_errors, bits=20000):
    return {"steady_errors": steady_errors, "steady_false_ones": 0, "steady_bits": bits,
            "wake_errors": wake_errors, "wake_false_ones": 0, "wake_bits": bits}


# CONFIDENCE BOUND

def test_no_errors_in_20000():
    # 1 - 0.05 ** (1 / n)
    assert ber.upper_bound(0, 20000) == pytest.approx(1.4978e-4, rel=1e-4)


def test_bounds_with_errors():
    # Published one-sided 95% Clopper-Pearson bounds: 1 in 10 and 5 in 10
    assert ber.upper_bound(1, 10) == pytest.approx(0.3942, abs=1e-4)
    assert ber.upper_bound(5, 10) == pytest.approx(0.7776, abs=1e-4)
    # 10 in 20000 is close to the Poisson bound of 16.96 events
    assert ber.upper_bound(10, 20000) == pytest.approx(16.96 / 20000, rel=2e-3)


def test_bound_rises_with_errors():
    assert ber.upper_bound(0, 20000) < ber.upper_bound(1, 20000) < ber.upper_bound(2, 20000)
    assert ber.upper_bound(20000, 20000) == 1.0


@pytest.mark.parametrize("errors, bits", [(-1, 100), (101, 100), (0, 0), (1.0, 100)])
def test_impossible_counts_fail(errors, bits):
    with pytest.raises(ValueError):
        ber.upper_bound(errors, bits)


# WORST PAIR

def test_worst_in_both_orders():
    clean = ((902, 192, "plus"), counts(0, 0))
    bad_first_bit = ((928, 198, "minus"), counts(0, 7))
    for rows in ([clean, bad_first_bit], [bad_first_bit, clean]):
        bound, name, kind = ber.worst(rows)
        assert name == (928, 198, "minus")
        assert kind == "first bit"
        assert bound == pytest.approx(ber.upper_bound(7, 20000))


def test_worst_steady_against_first_bit():
    steady = ((915, 195, "plus"), counts(4, 1))
    first = ((915, 192, "plus"), counts(1, 3))
    for rows in ([steady, first], [first, steady]):
        bound, name, kind = ber.worst(rows)
        assert (name, kind) == ((915, 195, "plus"), "steady")


def test_no_rows_fail():
    with pytest.raises(ValueError):
        ber.worst([])


# HARNESS OUTPUT

def test_parse_known_output():
    parsed = ber.parse_counts((CASES / "harness_output.txt").read_text())
    # each sign keeps its own counts, and the bits are shared
    assert parsed["plus"]["steady_errors"] == 3 and parsed["plus"]["steady_false_ones"] == 1
    assert parsed["plus"]["wake_errors"] == 0
    assert parsed["minus"]["steady_errors"] == 0 and parsed["minus"]["wake_errors"] == 5
    assert parsed["plus"]["wake_bits"] == parsed["minus"]["wake_bits"] == 20000


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("wake_errors_minus = 5\n", ""),
    lambda text: text.replace("steady_bits = 20000", "steady_bits = 2e4"),
    lambda text: text.replace("steady_errors_plus = 3", "steady_errors_plus = 30000"),
    lambda text: text.replace("steady_false_ones_minus = 0", "steady_false_ones_minus = 1"),
    lambda text: text + "wake_errors_plus = 1\n",
    lambda text: text.replace("_minus", ""),
    lambda text: "",
])
def test_garbled_output_fails(edit):
    text = edit((CASES / "harness_output.txt").read_text())
    with pytest.raises(ValueError):
        ber.parse_counts(text)


def fill(folder, skip=None):
    for rf, fs in ber.pairs():
        if (rf, fs) != skip:
            shutil.copy(CASES / "harness_output.txt", folder / ber.log_name(rf, fs))


def test_read_folder_reports(tmp_path, capsys):
    fill(tmp_path)
    rows = ber.read_folder(tmp_path)
    assert len(rows) == 18
    assert rows[0] == ((902, 192, "plus"), ber.parse_counts((CASES / "harness_output.txt").read_text())["plus"])
    assert rows[1][0] == (902, 192, "minus")
    assert ber.main(["read", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    # 5 first-bit errors at -3 sigma outweigh 3 steady errors at +3 sigma
    assert lines[-2].startswith("worst: first bit at 902 MHz RF, 192 MHz clock, offset minus")
    assert lines[-1] == f"ber = {ber.upper_bound(5, 20000):.4e}"


def test_missing_pair_fails(tmp_path):
    fill(tmp_path, skip=(915, 198))
    assert ber.main(["read", str(tmp_path)]) == 1


# PARAMETERS

def test_plusargs_take_sign_level_and_override():
    parameters = {"rf_amplitude_v": {"902": 1.8e-3, "915": 2.0e-3, "928": 2.2e-3}, "offset_3sigma_v": 4e-3}
    args = ber.plusargs(parameters, 928, 192, ["offset_3sigma_v=5e-3"])
    assert "+rf_amplitude_v=0.0022" in args
    # the model decides at both signs of this magnitude
    assert "+offset_v=0.005" in args
    assert "+fs_hz=192000000.0" in args and "+rf_hz=928000000.0" in args
    assert not any(arg.startswith("+offset_3sigma_v") for arg in args)


def test_level_missing_at_a_frequency_fails():
    parameters = {"rf_amplitude_v": {"902": 1.8e-3}, "offset_3sigma_v": 4e-3}
    with pytest.raises(ValueError):
        ber.plusargs(parameters, 915, 195)


def test_unknown_parameter_fails(tmp_path):
    text = (CASES / "chain.toml").read_text().replace("detector_gain =", "detector_gian =")
    (tmp_path / "chain.toml").write_text(text)
    with pytest.raises(ValueError, match="detector_gian"):
        ber.load_parameters(tmp_path / "chain.toml")
    with pytest.raises(ValueError):
        ber.plusargs(ber.load_parameters(CASES / "chain.toml"), 915, 195, ["threshold=0.01"])


def test_test_case_names_every_parameter():
    assert set(ber.load_parameters(CASES / "chain.toml")) == ber.PARAMETERS
