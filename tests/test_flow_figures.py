import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402


def timing_text():
    return (CASES / "timing.log").read_text()


def swap_corners(text):
    return text.replace("corner slow", "corner @").replace("corner fast", "corner slow").replace("corner @", "corner fast")


def write(tmp_path, timing=None, drc=None, route=None):
    paths = {}
    for name, text, case in (("timing.log", timing, "timing.log"), ("drc.rpt", drc, "drc.rpt"), ("route.log", route, "route.log")):
        path = tmp_path / name
        path.write_text((CASES / case).read_text() if text is None else text)
        paths[name] = path
    return paths["timing.log"], paths["drc.rpt"], paths["route.log"]


# KNOWN ANSWER
def test_known_answer(tmp_path):
    slacks, violations = figures.figures(*write(tmp_path))
    assert slacks == {
        ("slow", "setup"): 2.6513,
        ("slow", "hold"): 0.3077,
        ("fast", "setup"): 3.1803,
        ("fast", "hold"): 0.1282,
    }
    assert figures.worst(slacks) == (2.6513, 0.1282)
    assert violations == 3


def test_paths_after_the_summaries_are_not_read():
    slacks = figures.corner_slacks(timing_text())
    assert min(slacks.values()) > 0


# WORST OF TWO CORNERS
def test_worst_in_both_orders():
    slacks = figures.corner_slacks(swap_corners(timing_text()))
    assert slacks["fast", "setup"] == 2.6513
    assert slacks["slow", "hold"] == 0.1282
    assert figures.worst(slacks) == (2.6513, 0.1282)


def test_worst_group_within_a_corner_in_both_orders():
    assert figures.corner_slacks(timing_text())["slow", "setup"] == 2.6513
    text = timing_text().replace("5.1180    1.0557    4.0623", "5.1180    4.0000    1.1180", 1)
    assert figures.corner_slacks(text)["slow", "setup"] == 1.118


def test_negative_slack_keeps_its_sign():
    text = timing_text().replace("3.5350    0.8837    2.6513 (MET)", "3.5350    3.7350   -0.2000 (VIOLATED)", 1)
    assert figures.worst(figures.corner_slacks(text))[0] == -0.2


# GARBLED OR MISSING
def test_slack_against_its_own_columns_fails():
    text = timing_text().replace("0.8837    2.6513", "0.8837    1.3257", 1)
    with pytest.raises(ReportError, match="does not match"):
        figures.corner_slacks(text)


def test_hold_read_as_setup_fails():
    text = timing_text().replace("min_delay/hold group clk", "max_delay/setup group clk", 1)
    with pytest.raises(ReportError, match="does not match"):
        figures.corner_slacks(text)


def test_violated_mark_on_positive_slack_fails():
    text = timing_text().replace("2.6513 (MET)", "2.6513 (VIOLATED)", 1)
    with pytest.raises(ReportError, match="marked"):
        figures.corner_slacks(text)


def test_missing_corner_fails():
    text = timing_text()
    text = text[: text.index("corner fast")] + "paths\n"
    with pytest.raises(ReportError, match="fast"):
        figures.corner_slacks(text)


def test_unknown_corner_fails():
    with pytest.raises(ReportError, match="nokit"):
        figures.corner_slacks(timing_text().replace("corner fast", "corner nokit"))


def test_truncated_log_fails():
    text = timing_text()
    with pytest.raises(ReportError, match="paths"):
        figures.corner_slacks(text[: text.index("paths")])


def test_missing_antenna_result_fails(tmp_path):
    text = "\n".join(line for line in timing_text().splitlines() if "ANT-0002" not in line)
    with pytest.raises(ReportError, match="ANT-0002"):
        figures.figures(*write(tmp_path, timing=text))


def test_missing_reports_fail(tmp_path):
    timing, drc, route = write(tmp_path)
    for missing in (timing, drc, route):
        with pytest.raises(ReportError, match="missing"):
            figures.figures(*(tmp_path / "absent" if path == missing else path for path in (timing, drc, route)))


def test_empty_drc_report_needs_a_zero_count(tmp_path):
    route = "[INFO DRT-0199]   Number of violations = 0.\n"
    text = timing_text().replace("Found 1 net", "Found 0 net")
    assert figures.figures(*write(tmp_path, timing=text, drc="", route=route))[1] == 0
    with pytest.raises(ReportError, match="counts 2"):
        figures.figures(*write(tmp_path, drc=""))


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(ReportError, match="DRT-0199"):
        figures.figures(*write(tmp_path, route="[INFO DRT-0198] Complete detail routing.\n"))


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="unexpected"):
        figures.figures(*write(tmp_path, drc="Segmentation fault\n"))


# COMMAND LINE
def command(timing, drc, route):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), "--timing", str(timing), "--drc", str(drc), "--route-log", str(route)],
        capture_output=True,
        text=True,
    )


def test_command_prints_the_figures(tmp_path):
    result = command(*write(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 2.6513" in lines
    assert "hold_slack_ns = 0.1282" in lines
    assert "violations = 3" in lines


def test_command_fails_without_a_report(tmp_path):
    timing, drc, route = write(tmp_path)
    drc.unlink()
    result = command(timing, drc, route)
    assert result.returncode != 0
    assert "violations" not in result.stdout
