"""Tests of the gate netlist converter"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gates_to_spice.py"
CASES = ROOT / "tests" / "cases"


def run(source, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                          capture_output=True, text=True)


def body(text):
    """Drop the title line, which names the input file."""
    return text.split("\n", 1)[1]


def test_small_netlist_matches_expected(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "gates_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


def test_pins_follow_the_kit_order_whatever_the_netlist_order(tmp_path):
    output = tmp_path / "swapped.spice"
    result = run(CASES / "gates_swapped.v", output)
    assert result.returncode == 0, result.stderr
    assert body(output.read_text()) == body((CASES / "gates_small.spice").read_text())


def test_swapped_nets_change_the_instance_line(tmp_path):
    # Exchange the nets on A and B of the nand, which must move them in the line
    source = (CASES / "gates_small.v").read_text()
    source = source.replace(".A(stage[0]),\n    .B(q),", ".A(q),\n    .B(stage[0]),")
    netlist = tmp_path / "exchanged.v"
    netlist.write_text(source)
    output = tmp_path / "exchanged.spice"
    result = run(netlist, output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "xnand0 q stage_0 VSS VSS VDD VDD stage_1 sky130_fd_sc_hd__nand2_1" in lines


@pytest.mark.parametrize("assign", ["assign stage_copy[1:0] = stage[1:0];",
                                    "assign stage_copy = stage;"])
def test_bus_assign_joins_each_bit(tmp_path, assign):
    # Alias a copy of the bus and drive the nand from it
    source = (CASES / "gates_small.v").read_text()
    source = source.replace("  wire high;", "  wire high;\n  wire [1:0] stage_copy;")
    source = source.replace(".A(stage[0]),\n    .B(q),", ".A(stage_copy[0]),\n    .B(q),")
    source = source.replace("  assign y = y_alias;", "  assign y = y_alias;\n  " + assign)
    netlist = tmp_path / "bus.v"
    netlist.write_text(source)
    output = tmp_path / "bus.spice"
    result = run(netlist, output)
    assert result.returncode == 0, result.stderr
    assert body(output.read_text()) == body((CASES / "gates_small.spice").read_text())


def test_garbled_netlist_fails(tmp_path):
    output = tmp_path / "garbled.spice"
    result = run(CASES / "gates_garbled.v", output)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not output.exists()


MUTATIONS = {
    "unknown cell": ("sky130_fd_sc_hd__inv_1 inv0", "sky130_fd_sc_hd__inv_7 inv0"),
    "unknown pin": (".B1(a),", ".C1(a),"),
    "missing input pin": (".B(q),\n", ""),
    "constant on a pin": (".B1(a),", ".B1(1'b1),"),
    "undeclared net": (".B(q),", ".B(qq),"),
    "index outside a bus": (".Y(stage[0])", ".Y(stage[2])"),
    "power pin in the netlist": (".HI(high)", ".HI(high),\n    .VPWR(high)"),
    "unknown statement": ("  assign y = y_alias;", "  always @(posedge clk) y = a;"),
    "missing endmodule": ("endmodule", ""),
    "assign of unequal widths": ("assign y = y_alias;", "assign y = stage[1:0];"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_broken_netlist_fails(tmp_path, name):
    old, new = MUTATIONS[name]
    source = (CASES / "gates_small.v").read_text()
    assert old in source
    netlist = tmp_path / "broken.v"
    netlist.write_text(source.replace(old, new, 1))
    output = tmp_path / "broken.spice"
    result = run(netlist, output)
    assert result.returncode != 0, f"{name} was accepted"
    assert "error" in result.stderr
    assert not output.exists()
