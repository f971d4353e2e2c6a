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
