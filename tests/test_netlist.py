import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import netlist  # noqa: E402


def run(tmp_path, design, library=None):
    source = tmp_path / "design.json"
    source.write_text(json.dumps(design) if isinstance(design, dict) else design)
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist.py"), str(source),
                           str(library or CASES / "library.spice"), "--top", "toggle", "-o", str(output)],
                          capture_output=True, text=True)
    return done, output


def design():
    return json.loads((CASES / "counter.json").read_text())


def instances(text):
    return {line.split()[-1]: line.split()[1:-1] for line in text.splitlines() if line.startswith("X")}


def test_pins_follow_the_subckt_order(tmp_path):
    done, output = run(tmp_path, design())
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert ".subckt toggle clk rst_n q vdd vss" in text
    cells = instances(text)
    assert cells["dff_1"] == ["q", "clk", "n0", "rst_n", "vdd", "vss"]
    assert cells["inv_1"] == ["n0", "q", "vdd", "vss"]


def test_constants_and_supplies(tmp_path):
    done, output = run(tmp_path, design())
    cells = instances(output.read_text())
    assert cells["and2_1"] == ["n2", "n1", "vss", "vdd", "vss"]
    assert cells["tie_1"] == ["n1", "vdd", "vss"]


def test_swapped_library_order_changes_the_netlist(tmp_path):
    library = tmp_path / "swapped.spice"
    library.write_text((CASES / "library.spice").read_text().replace("dff_1 Q CLK D", "dff_1 D CLK Q"))
    done, output = run(tmp_path, design(), library)
    assert instances(output.read_text())["dff_1"][:3] == ["n0", "clk", "q"]


def test_unknown_cell_fails(tmp_path):
    broken = design()
    broken["modules"]["toggle"]["cells"]["$abc$1"]["type"] = "nokit_inv"
    done, _ = run(tmp_path, broken)
    assert done.returncode != 0 and "nokit_inv" in done.stderr


def test_unconnected_pin_fails(tmp_path):
    broken = design()
    del broken["modules"]["toggle"]["cells"]["$auto$2"]["connections"]["RESET_B"]
    done, _ = run(tmp_path, broken)
    assert done.returncode != 0 and "RESET_B" in done.stderr


def test_missing_top_and_garbled_input_fail(tmp_path):
    missing = design()
    missing["modules"]["other"] = missing["modules"].pop("toggle")
    assert run(tmp_path, missing)[0].returncode != 0
    assert run(tmp_path, '{"modules": {"toggle": ')[0].returncode != 0


def test_cell_ports_reads_only_subckt_lines():
    ports = netlist.cell_ports(".subckt a Y A VDD VSS w=1\n* .subckt b\nX1 a b c\n")
    assert ports == {"a": ["Y", "A", "VDD", "VSS"]}
