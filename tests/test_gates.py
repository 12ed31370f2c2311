import pytest

from pearl import gates

CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """
module pearl_correct(clk_dig, pd, q);
  input clk_dig;
  input pd;
  output q;
  sg13g2_inv_1 _1_ (
    .A(pd),
    .Y(_2_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk_dig),
    .D(1'h1),
    .Q(q),
    .RESET_B(_2_)
  );
endmodule
"""


def test_pins_follow_the_kit_port_order():
    text = gates.convert(NETLIST, CELLS, "core")
    lines = text.splitlines()
    assert lines[0] == ".subckt core clk_dig pd q VDD VSS"
    assert "X1 _2_ pd VDD VSS sg13g2_inv_1" in lines
    assert "X3 q clk_dig VDD _2_ VDD VSS sg13g2_dfrbpq_1" in lines


def test_unknown_cell_fails():
    with pytest.raises(gates.GateError):
        gates.convert(NETLIST.replace("sg13g2_inv_1", "sg13g2_inv_9"), CELLS, "core")


def test_unconnected_pin_fails():
    broken = NETLIST.replace("    .RESET_B(_2_)\n", "")
    broken = broken.replace(".Q(q),", ".Q(q)")
    with pytest.raises(gates.GateError):
        gates.convert(broken, CELLS, "core")


def test_empty_netlist_fails():
    with pytest.raises(gates.GateError):
        gates.convert("module m(a);\n input a;\nendmodule\n", CELLS, "core")
