import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "synth" / "verilog_to_spice.py"
TINY = (ROOT / "tests" / "cases" / "tiny_netlist.v").read_text()


def run(tmp_path, text):
    source = tmp_path / "netlist.v"
    source.write_text(text)
    target = tmp_path / "netlist.spice"
    done = subprocess.run([sys.executable, str(CONVERTER), str(source), str(target)],
                          capture_output=True, text=True)
    return done, target


def test_tiny_netlist(tmp_path):
    done, target = run(tmp_path, TINY)
    assert done.returncode == 0, done.stderr
    lines = target.read_text().splitlines()
    assert ".subckt tiny clk rst_n code0 code1 en0 en1 en2 vdd vss" in lines
    assert "X_1_ code0 code1 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1" in lines
    assert "X_3_ clk n_1 rst_n vss vss vdd vdd en0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xu_4 clk code1 rst_n vss vss vdd vdd en1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert sum(line.startswith("X") for line in lines) == 5
    assert lines[-1] == ".ends tiny"


BROKEN = {
    "unknown cell": [("sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__clkinv_7")],
    "missing pin": [("    .B(code[1]),\n", "")],
    "empty pin": [(".B(code[1])", ".B()")],
    "pin the cell lacks": [(".Y(_0_)", ".Y(_0_), .Z(_0_)")],
    "supply pin in netlist": [(".Y(_0_)", ".Y(_0_), .VPWR(clk)")],
    "constant": [(".D(code[1])", ".D(1'b0)")],
    "concatenation": [(".D(code[1])", ".D({code[1]})")],
    "whole bus": [(".D(code[1])", ".D(code)")],
    "bit outside bus": [(".D(code[1])", ".D(code[2])")],
    "undeclared net": [(".D(code[1])", ".D(spare)")],
    "assign": [("endmodule", "  assign \\n$1 = _0_;\nendmodule")],
    "name collision": [("  wire _0_;\n", "  wire _0_;\n  wire en1;\n"), (".D(code[0])", ".D(en1)")],
    "unused port": [("module tiny(", "module tiny(spare, "), ("  input clk;\n", "  input clk;\n  input spare;\n")],
    "garbled": [("endmodule", "endmodul")],
    "empty file": [(TINY, "")],
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_netlist_fails(tmp_path, case):
    text = TINY
    for old, new in BROKEN[case]:
        assert old in text
        text = text.replace(old, new)
    done, target = run(tmp_path, text)
    assert done.returncode != 0
    assert "verilog_to_spice" in done.stderr
    assert not target.exists()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(CONVERTER), str(tmp_path / "absent.v"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
