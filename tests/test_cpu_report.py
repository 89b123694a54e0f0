import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cpu"
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_report  # noqa: E402


NGSPICE = "cd spec/x/tt && stdbuf -oL ngspice -b run.sp\n"


def runs(tmp_path, **logs):
    for name, source in logs.items():
        folder = tmp_path / "spec" / name / "tt"
        folder.mkdir(parents=True)
        if isinstance(source, Path):
            shutil.copy(source, folder / "run.log")
        else:
            (folder / "run.log").write_text(source)
        (folder / "run.log.cmd").write_text(NGSPICE)
    return tmp_path


def test_known_sum(tmp_path):
    root = runs(tmp_path, detect=CASES / "run_with_control.log", bg_loop=CASES / "run_two_analyses.log")
    rows, total = cpu_report.report(root)
    assert dict(rows) == {"spec/bg_loop/tt": 7.5, "spec/detect/tt": 112.5}
    assert total == pytest.approx(120.0)


def test_elapsed_time_is_not_taken_for_cpu(tmp_path):
    root = runs(tmp_path, wake="Total elapsed time (seconds) = 50.0 \nTotal analysis time (seconds) = 20.0\n")
    assert cpu_report.report(root)[1] == pytest.approx(20.0)


def test_missing_accounting_fails(tmp_path):
    root = runs(tmp_path, detect=CASES / "run_with_control.log", power="errors = 0\n")
    with pytest.raises(ValueError, match="power"):
        cpu_report.report(root)


def test_garbled_number_fails(tmp_path):
    root = runs(tmp_path, power="Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(ValueError, match="unreadable"):
        cpu_report.report(root)


def test_logs_of_other_tools_are_not_runs(tmp_path):
    root = runs(tmp_path, detect=CASES / "run_with_control.log")
    fault = tmp_path / "faults" / "swapped_gate"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("SIGNOFF FAIL ifcore (not signed off)\n")
    (fault / "run.log.cmd").write_text("cd /tmp/copy && signoff run signoff/ifcore.toml --only =lvs\n")
    rows, total = cpu_report.report(root)
    assert [name for name, _ in rows] == ["spec/detect/tt"] and total == pytest.approx(112.5)


def test_log_without_its_command_fails(tmp_path):
    root = runs(tmp_path, detect=CASES / "run_with_control.log")
    (root / "spec" / "detect" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(ValueError, match="tool is unknown"):
        cpu_report.report(root)


def test_no_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_report.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no ngspice run.log" in done.stderr


def test_command_prints_rows_and_sum(tmp_path):
    root = runs(tmp_path, detect=CASES / "run_with_control.log")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_report.py"), str(root)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "spec/detect/tt" in done.stdout and "112.5 s" in done.stdout
    assert done.stdout.strip().splitlines()[-1].split()[-2] == "112.5"
