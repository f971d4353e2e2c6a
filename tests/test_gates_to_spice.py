# Gate netlist to SPICE

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import gates_to_spice  # noqa: E402

CELLS = {"sg13g2_dfrbpq_1": ["CLK", "D", "RESET_B", "VDD", "VSS", "Q"]}

# a counter bit as Yosys writes it, a one-bit vector connected without its index
COUNTER = """
module counter(CLK, RST_N, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  output Q;
  wire Q;
  wire [0:0] settle;
  sg13g2_dfrbpq_1 _0_ (.CLK(CLK), .D(settle), .Q(Q), .RESET_B(RST_N));
  sg13g2_dfrbpq_1 _1_ (.CLK(CLK), .D(Q), .Q(settle), .RESET_B(RST_N));
endmodule
"""


def test_one_bit_vector_connected_whole():
    """A [0:0] vector connected whole becomes the node of its single bit."""
    spice, count = gates_to_spice.convert(COUNTER, CELLS)
    print(spice)
    assert count == 2
    assert "X_0_ CLK settle_0 RST_N VDD VSS Q sg13g2_dfrbpq_1" in spice
    assert "X_1_ CLK Q RST_N VDD VSS settle_0 sg13g2_dfrbpq_1" in spice


def test_wide_bus_connected_whole_is_refused():
    """A wider bus connected whole is still an error, since only single bits are read."""
    text = COUNTER.replace("wire [0:0] settle;", "wire [1:0] settle;")
    with pytest.raises(gates_to_spice.NetlistError, match="connected whole"):
        gates_to_spice.convert(text, CELLS)


# a clock tree leaf as the flow writes it, with a dummy load, a filler and a port buffer
ROUTED = """
module ctrl (CLK, CLK_WL, Q);
  input CLK;
  output CLK_WL;
  output Q;
  wire leaf;
  sg13g2_buf_8 clkbuf (.A(CLK), .X(leaf));
  sg13g2_inv_1 clkload0 (.A(leaf));
  sg13g2_fill_1 filler ();
  sg13g2_buf_1 output1 (.A(leaf), .X(CLK_WL));
  sg13g2_dfrbpq_1 flop (.CLK(leaf), .D(Q), .Q(Q), .RESET_B(CLK));
endmodule
"""
ROUTED_CELLS = dict(CELLS, sg13g2_buf_8=["X", "A", "VDD", "VSS"], sg13g2_buf_1=["X", "A", "VDD", "VSS"],
                    sg13g2_inv_1=["Y", "A", "VDD", "VSS"], sg13g2_fill_1=["VDD", "VSS"])
OUTPUTS = {"sg13g2_inv_1": {"Y"}, "sg13g2_buf_1": {"X"}, "sg13g2_buf_8": {"X"}, "sg13g2_dfrbpq_1": {"Q"}}

LEF = """
MACRO sg13g2_inv_1
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN A
    DIRECTION INPUT ;
  END A
END sg13g2_inv_1
MACRO sg13g2_fill_1
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END sg13g2_fill_1
"""


def test_lef_outputs(tmp_path):
    """The output pins of each LEF macro, and none for a filler."""
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    assert gates_to_spice.read_outputs(path) == {"sg13g2_inv_1": {"Y"}, "sg13g2_fill_1": set()}


def test_lef_without_macros_is_refused(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(gates_to_spice.NetlistError, match="no MACRO"):
        gates_to_spice.read_outputs(path)
    with pytest.raises(gates_to_spice.NetlistError, match="cannot read"):
        gates_to_spice.read_outputs(tmp_path / "missing.lef")


def test_routed_netlist_in_the_given_port_order():
    """The dummy load's open output gets a node of its own, the filler is left out, and the ports follow the order."""
    spice, count = gates_to_spice.convert(ROUTED, ROUTED_CELLS, outputs=OUTPUTS, order=["Q", "CLK", "CLK_WL"])
    print(spice)
    assert count == 4
    assert ".subckt ctrl Q CLK CLK_WL VDD VSS" in spice
    assert "Xclkload0 Xclkload0_Y_open leaf VDD VSS sg13g2_inv_1" in spice
    assert "Xoutput1 CLK_WL leaf VDD VSS sg13g2_buf_1" in spice
    assert "filler" not in spice


def test_open_input_is_refused():
    text = ROUTED.replace("sg13g2_inv_1 clkload0 (.A(leaf));", "sg13g2_inv_1 clkload0 (.Y(CLK_WL));")
    with pytest.raises(gates_to_spice.NetlistError, match="pin A of sg13g2_inv_1 is unconnected"):
        gates_to_spice.convert(text, ROUTED_CELLS, outputs=OUTPUTS)


def test_open_output_without_directions_is_refused():
    with pytest.raises(gates_to_spice.NetlistError, match="pin Y of sg13g2_inv_1 is unconnected"):
        gates_to_spice.convert(ROUTED, ROUTED_CELLS)


@pytest.mark.parametrize("order, message", [
    (["Q", "CLK"], "leaves out CLK_WL"),
    (["Q", "CLK", "CLK_WL", "WLEN"], "no port WLEN"),
    (["Q", "CLK", "CLK_WL", "Q"], "names Q twice"),
])
def test_wrong_port_order_is_refused(order, message):
    with pytest.raises(gates_to_spice.NetlistError, match=message):
        gates_to_spice.convert(ROUTED, ROUTED_CELLS, outputs=OUTPUTS, order=order)


# the wiring of the routed example, as OpenROAD writes it, with a bus bit and an escaped name
SPEF = r"""*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 leaf
*2 CLK_WL
*3 next\[0\]

*PORTS
CLK_WL O

*D_NET *1 0.0042
*CONN
*I *7:A I *D sg13g2_buf_1
*CAP
1 *7:A 0.0042
*END

*D_NET *2 0.0015
*END

*D_NET *3 0.0007
*END

*D_NET Q[1] 0.002
*END
"""


def test_wiring_by_net():
    """Capacitance by net, with the name map, a bus bit and an escaped single-bit name."""
    wiring = gates_to_spice.read_wiring(SPEF)
    assert wiring == {"leaf": 0.0042, "CLK_WL": 0.0015, "next[0]": 0.0007, ("Q", 1): 0.002}


def test_wiring_lumped_to_vss():
    """Each net's wiring becomes one capacitor in fF, and the cell count leaves them out."""
    wiring = {"leaf": 0.0042, "CLK_WL": 0.0015}
    spice, count = gates_to_spice.convert(ROUTED, ROUTED_CELLS, outputs=OUTPUTS, wiring=wiring)
    print(spice)
    assert count == 4
    assert "Cwire_leaf leaf VSS 4.2f" in spice
    assert "Cwire_CLK_WL CLK_WL VSS 1.5f" in spice


def test_wiring_of_an_unknown_net_is_refused():
    with pytest.raises(gates_to_spice.NetlistError, match="not declared"):
        gates_to_spice.convert(ROUTED, ROUTED_CELLS, outputs=OUTPUTS, wiring={"other": 0.001})


@pytest.mark.parametrize("text, message", [
    (SPEF.replace("*D_NET *1 0.0042", "*D_NET *1 4.2fF"), "not a number"),
    (SPEF.replace("*D_NET *2 0.0015", "*D_NET *9 0.0015"), r"\*9 is not in the name map"),
    (SPEF.replace("*D_NET *2 0.0015", "*D_NET *1 0.0015"), "given twice"),
    (SPEF.replace("*D_NET *1 0.0042", "*D_NET *1 -0.0042"), "negative"),
    (SPEF.replace("*D_NET *1 0.0042", "*D_NET *1"), "cannot read"),
    ("*SPEF\n*NAME_MAP\n*1 leaf\n", "no \\*D_NET"),
])
def test_garbled_wiring_is_refused(text, message):
    with pytest.raises(gates_to_spice.NetlistError, match=message):
        gates_to_spice.read_wiring(text)
