import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "petwake_ctrl.sv"
BENCH = [ROOT / "tb" / "petwake_ctrl_tb.sv", ROOT / "tb" / "comparator_source.sv"]
RESET = [ROOT / "tb" / "petwake_ctrl_reset_tb.sv", ROOT / "tb" / "comparator_source.sv"]


def simulate(tmp_path, top, sources):
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return done.returncode, done.stdout


def figure(name, text):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    assert len(found) == 1, text
    return int(found[0])


def edited(tmp_path, old, new, name="petwake_ctrl.sv"):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def gate_view(tmp_path, rtl):
    path = tmp_path / f"gates_{rtl.name}"
    path.write_text(rtl.read_text().replace("module petwake_ctrl (", "module petwake_ctrl_gates ("))
    return path


# SELF-CHECKING TESTBENCH
def test_bench_passes_clean_rtl(tmp_path):
    code, text = simulate(tmp_path, "petwake_ctrl_tb", [*BENCH, RTL])
    assert code == 0
    assert figure("failures", text) == 0
    assert text.count("data first taken at clk edge 210,") == 9


@pytest.mark.parametrize("old, new", [
    ("4'(HOLDOFF_CYCLES - 1)", "4'(HOLDOFF_CYCLES)"),                    # hold-off one edge long
    ("4'(HOLDOFF_CYCLES - 1)", "4'(HOLDOFF_CYCLES - 2)"),                # one edge short
    ("assign cmp_fall = &divider_q;", "assign cmp_fall = (divider_q == 4'd7);"),   # rising edge of clk_cmp
    ("assign cmp_fall = &divider_q;", "assign cmp_fall = (divider_q == 4'd14);"),  # one clk edge early
    ("assign rst_n = sync_q[1];", "assign rst_n = sync_q[0];"),          # one synchroniser stage
    ("assign arst_n = en & ready;", "assign arst_n = en;"),
])
def test_bench_fails_edited_rtl(tmp_path, old, new):
    code, text = simulate(tmp_path, "petwake_ctrl_tb", [*BENCH, edited(tmp_path, old, new)])
    assert code == 0
    assert figure("failures", text) > 0


def test_bench_fails_garbled_rtl(tmp_path):
    garbled = tmp_path / "petwake_ctrl.sv"
    garbled.write_text(RTL.read_text()[:600])
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "petwake_ctrl_tb", [*BENCH, garbled])


# RESET TEST
# The RTL renamed stands in for the gate view, so these tests need no synthesis.
def test_reset_test_passes_clean_rtl(tmp_path):
    code, text = simulate(tmp_path, "petwake_ctrl_reset_tb", [*RESET, RTL, gate_view(tmp_path, RTL)])
    assert code == 0
    assert figure("reset_unknowns", text) == 0


def test_reset_test_counts_unknowns_in_either_view(tmp_path):
    old = "    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)        data <= 1'b0;\n        else if (cmp_fall)"
    new = "    always_ff @(posedge clk)\n        if (cmp_fall)"
    broken = edited(tmp_path, old, new, "broken.sv")
    _, first = simulate(tmp_path, "petwake_ctrl_reset_tb", [*RESET, broken, gate_view(tmp_path, RTL)])
    _, second = simulate(tmp_path, "petwake_ctrl_reset_tb", [*RESET, RTL, gate_view(tmp_path, broken)])
    assert figure("reset_unknowns", first) > 0
    assert figure("reset_unknowns", second) == figure("reset_unknowns", first)


def test_reset_test_fails_without_gate_view(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, "petwake_ctrl_reset_tb", [*RESET, RTL])
