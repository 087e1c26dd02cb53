# ------------------------------------------------------------------------------
# test_verilog_to_spice.py   gate netlist converter on small cases
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
CELLS = CASES / "cells.spice"

sys.path.insert(0, str(ROOT / "scripts"))
import verilog_to_spice as converter  # noqa: E402


def convert(name):
    text, _ = converter.convert((CASES / name).read_text(), converter.read_cell_ports(CELLS))
    return text


def test_known_answer():
    assert convert("toggle.v") == (CASES / "toggle.spice").read_text()


def test_library_port_order_with_continuation_line():
    ports = converter.read_cell_ports(CELLS)
    assert ports["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_swapped_pins_follow_the_library_order():
    instance = [line for line in convert("swapped_pins.v").splitlines() if line.startswith("X")]
    assert instance == ["X_0_ a b c VSS VSS VDD VDD y sky130_fd_sc_hd__a21oi_1"]


def test_alias_takes_the_port_name_and_constants_go_to_supplies():
    text = convert("toggle.v")
    assert "state" not in text
    assert "X_3_ q VDD VSS VSS VDD VDD q_bar sky130_fd_sc_hd__nand2_1" in text.splitlines()


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "not in the cell library"),
    ("unknown_pin.v", "no signal pin IN"),
    ("open_pin.v", "pin B of sky130_fd_sc_hd__nand2_1"),
    ("truncated.v", "no complete module"),
    ("port_alias.v", "would need a source"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(converter.ConversionError, match=message):
        convert(name)


def test_command_line_fails_loudly(tmp_path):
    output = tmp_path / "out.spice"
    for arguments in (["unknown_cell.v"], ["missing.v"]):
        result = subprocess.run(
            [sys.executable, str(ROOT / "scripts" / "verilog_to_spice.py"), "--cells", str(CELLS),
             str(CASES / arguments[0]), str(output)],
            capture_output=True, text=True)
        assert result.returncode != 0
        assert "verilog_to_spice:" in result.stderr
        assert not output.exists()


def test_command_line_writes_the_subcircuit(tmp_path):
    output = tmp_path / "toggle.spice"
    subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "verilog_to_spice.py"), "--cells", str(CELLS), "--top", "toggle",
         str(CASES / "toggle.v"), str(output)],
        check=True, capture_output=True)
    text = output.read_text()
    assert text.startswith("* ---")
    assert text.endswith((CASES / "toggle.spice").read_text())
