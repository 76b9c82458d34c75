"""Kit-cell netlist conversion."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import verilog_to_spice  # noqa: E402

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """module top(\\a[0] , clk, rst_n, y);
  input \\a[0] ; input clk; input rst_n; output y;
  wire q;
  sg13g2_dfrbpq_1 _1_ (.CLK(clk), .D(\\a[0] ), .Q(q), .RESET_B(rst_n));
  sg13g2_inv_1 _2_ (.A(q), .Y(y));
endmodule
"""


def test_pins_follow_the_kit_order():
    text = verilog_to_spice.convert(NETLIST, KIT)
    print(text)
    assert ".subckt top a_0 clk rst_n y VDD VSS" in text
    assert "X1 q clk a_0 rst_n VDD VSS sg13g2_dfrbpq_1" in text
    assert "X2 y q VDD VSS sg13g2_inv_1" in text


def test_unknown_cell_and_assign_fail():
    with pytest.raises(ValueError):
        verilog_to_spice.convert(NETLIST.replace("sg13g2_inv_1", "sg13g2_nokit_1"), KIT)
    with pytest.raises(ValueError):
        verilog_to_spice.convert(NETLIST.replace("endmodule", "assign y = q;\nendmodule"), KIT)


def test_open_input_fails():
    with pytest.raises(ValueError):
        verilog_to_spice.convert(NETLIST.replace(", .RESET_B(rst_n)", ""), KIT)
