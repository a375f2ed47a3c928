import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "spice2v_tiny"
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402


def convert(tmp_path, text=None, name="tiny"):
    netlist = CASE / "netlist.spice"
    if text is not None:
        netlist = tmp_path / "netlist.spice"
        netlist.write_text(text)
    target = tmp_path / "out.v"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "spice2v.py"), str(netlist), name, str(target)],
                            capture_output=True, text=True)
    return result, target


def edited(old, new):
    text = (CASE / "netlist.spice").read_text()
    assert old in text
    return text.replace(old, new)


def test_known_module(tmp_path):
    result, target = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (CASE / "tiny.v").read_text()


def test_module_simulates(tmp_path):
    result, target = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  reg clk = 0, rst_n = 0;
  reg [1:0] d = 2'b11;
  wire [1:0] q;
  wire high;
  tiny dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q), .high(high));
  initial begin
    #1 $display("reset %b %b", q, high);
    rst_n = 1;
    #1 clk = 1;
    #1 $display("first %b", q);
    clk = 0; d = 2'b10;
    #1 clk = 1;
    #1 $display("second %b", q);
  end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    sources = [bench, target, *logic.kit_models(tmp_path)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.stdout.split("\n")[:3] == ["reset 00 1", "first 11", "second 10"]


def test_missing_subckt(tmp_path):
    result, target = convert(tmp_path, name="sequencer")
    assert result.returncode != 0
    assert "no subcircuit sequencer" in result.stderr
    assert not target.exists()


def test_garbled_line(tmp_path):
    result, target = convert(tmp_path, edited("xtie high vdd vss sg13g2_tiehi", "xtie high vdd vss sg13g2_tiehi\nr1 both q1 1k"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "r1 both q1 1k" in result.stderr
    assert not target.exists()


def test_unknown_cell(tmp_path):
    result, target = convert(tmp_path, edited("sg13g2_and2_1", "sg13g2_and9_1"))
    assert result.returncode != 0
    assert "sg13g2_and9_1" in result.stderr
    assert not target.exists()


def test_wrong_pin_count(tmp_path):
    result, target = convert(tmp_path, edited("xtie high vdd vss", "xtie high vss"))
    assert result.returncode != 0
    assert "pins" in result.stderr
    assert not target.exists()
