import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic"))

import cosim  # noqa: E402

NETLIST = """
module counter(clk, enable, count, full);
  input clk;
  wire clk;
  input enable;
  wire enable;
  output [1:0] count;
  wire [1:0] count;
  output full;
  wire full;
  wire _0_;
  sg13g2_inv_1 _1_ (.A(clk), .Y(_0_));
  sg13g2_dfrbpq_1 _2_ (.CLK(_0_), .D(enable), .Q(count[0]), .RESET_B(enable));
  sg13g2_dfrbpq_1 _3_ (.CLK(_0_), .D(count[0]), .Q(count[1]), .RESET_B(enable));
  sg13g2_and2_1 _4_ (.A(count[0]), .B(count[1]), .X(full));
endmodule
"""


def test_ports_in_order_with_buses_msb_first():
    name, pins = cosim.ports(NETLIST)
    assert name == "counter"
    assert [(pin[0], pin[1]) for pin in pins] == [("clk", "input"), ("enable", "input"), ("count1", "output"),
                                                  ("count0", "output"), ("full", "output")]


def test_wrapper_keeps_the_bus_order_and_flags_unknowns():
    text = cosim.wrapper(*cosim.ports(NETLIST))
    assert ".count({count1, count0})" in text
    assert "assign known = (^{count1, count0, full} !== 1'bx);" in text
    assert text.index("input clk") < text.index("input enable") < text.index("output count1")


def test_subcircuit_inverts_twice_and_loads_each_pin_with_its_fanout():
    name, pins = cosim.ports(NETLIST)
    loads = cosim.fanout(NETLIST, pins)
    assert loads == {"clk": 1, "enable": 3}
    text = cosim.subcircuit(name, pins, "counter.vvp", "cells.spice", cosim.flop_count(NETLIST), loads)
    assert ".subckt counter CLK ENABLE COUNT1 COUNT0 FULL VDD VSS" in text
    assert "xin_enable enable_inverted ENABLE VDD VSS sg13g2_inv_1 m=3" in text
    assert "alogic [~clk_inverted_digital ~enable_inverted_digital]" in text
    assert "[~count1_inverted_digital ~count0_inverted_digital ~full_inverted_digital known_digital]" in text
    assert "xout_count1 COUNT1 count1_inverted VDD VSS sg13g2_inv_1" in text
    assert "xclock_negative clock_negative clk_inverted VDD VSS sg13g2_inv_1 m=2" in text


def test_unknown_flop_or_missing_clock_fails():
    with pytest.raises(ValueError):
        cosim.flop_count(NETLIST.replace("sg13g2_dfrbpq_1 _3_", "sg13g2_dfrbpq_2 _3_"))
    name, pins = cosim.ports(NETLIST.replace("clk", "strobe"))
    with pytest.raises(ValueError):
        cosim.subcircuit(name, pins, "counter.vvp", "cells.spice", 2, {"strobe": 1, "enable": 3})


def test_netlist_without_module_fails():
    with pytest.raises(ValueError):
        cosim.ports("sg13g2_inv_1 _1_ (.A(a), .Y(b));")
