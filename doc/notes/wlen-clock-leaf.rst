WLEN from a clock tree leaf
===========================

The wordline enable replica (cells/sibra_wlen) is clocked from CLK_WL, a
controller output that leaves the controller's clock tree at a leaf, beside
the flip-flops that launch the address and EN. The replica therefore starts
when those flip-flops do, and its delay (a copy of clock-to-Q and the
predecode) is counted from the same point as theirs. The macro benches run the
controller as the flow routed it, clock tree and port buffers included.

This closes review item R2.2. Before, the replica was clocked from the CLK
pin while the flip-flops sat behind the tree, so the address and EN reached
the controller's ports only about 0.1 ns ahead of WLEN at slow, less than the
predecode that they must still pass.

How CLK_WL is made
------------------

The RTL passes CLK to the output CLK_WL. The flow places a port buffer on that
output while CLK is still one net, and the clock tree builder then takes the
buffer's input as one of its sinks. The stock arguments of
``clock_tree_synthesis`` put such a sink on a tree of its own, one level
short of the flip-flops' tree, so flow/config.mk sets ``CTS_ARGS`` with
``-no_insertion_delay`` added. In the routed controller CLK_WL is driven by a
``sg13g2_buf_1`` from leaf net ``clknet_2_1__leaf_CLK``.

=======================  ==============  ==============
arrival after CLK        slow            fast
=======================  ==============  ==============
flip-flop clock pins     0.204-0.228 ns  0.093-0.104 ns
CLK_WL                   0.38-0.42 ns    0.17-0.18 ns
AR[4:1] and EN at ports  0.62-0.70 ns    0.27-0.30 ns
=======================  ==============  ==============

These arrivals come from an OpenROAD session that loads the routed database,
its SPEF and the 5% derate as flow/final_timing.tcl does, at each corner's
Liberty. The SDC keeps CLK_WL out of
the output delays of the data outputs and loads it with 20 fF.

Controller netlist in the macro benches
---------------------------------------

``make all`` runs the flow (``bash flow/run_flow.sh``, about 50 s of CPU)
and converts its final Verilog into build/ctrl/sibra_ctrl_routed.spice with
scripts/gates_to_spice.py, in the port order that spice/sibra_macro.sp
connects. Note the following:

* The final Verilog holds no filler, tap or decap cells, since the flow writes
  it without physical-only cells. The converter would leave out any cell with
  supply pins alone.
* The clock tree's dummy loads (``clkload*``) have unconnected outputs. Each
  gets a floating node of its own, with the output pins read from the kit's
  LEF.
* The wiring capacitance of each net in the routed SPEF (6_final.spef, 90
  nets, 239 fF in all, at most 11.2 fF on one net) is lumped to VSS on that
  net. Its wire resistance, about 40 ohm a segment, is left out, since it
  adds well under 1 ps to any net.

signoff supplies every kit cell that the netlist names (13 of them now, among
them ``sg13g2_buf_8`` of the tree and ``sg13g2_dfrbpq_2``), from the kit's
schematic netlist, as it did for the synthesised gates.

The model bench times ``T_WLEN_NS`` on the same routed controller, with
sibra_wlen on CLK_WL (doc/notes/model.rst). The reset test still simulates
the synthesised Verilog, build/ctrl/sibra_ctrl_gates.v.

WLEN margin
-----------

The access bench prints ``t_wlen_margin_ps``, judged by the row
``wlen_after_address`` (at least 50 ps, every corner). For every access that
switches EN or a predecoded row line, it takes the time from the last
crossing of VDD/2 by EN and by each switching line (``pa0`` to ``pa3`` from
A[2:1], ``db0`` to ``db3`` from A[4:3], the old line falling and the new one
rising) to WLEN rising through VDD/2, and prints the shortest. An access in
which nothing switches has no race and is not measured. In the access bench
only edge 1 switches any of them: it leaves row 0 for row 15 (all four address
bits change) with EN rising. A measure that finds no crossing fails the run. The
limit of 50 ps covers the flow's 5% derate on the 1 ns from CLK to WLEN at
slow.

Results
-------

Each run below is ``signoff sim signoff/sibra.toml BENCH --corner CORNER
--out build/signoff/sim-BENCH-CORNER``, with the periphery as schematic, the
controller as routed, and the extracted array. The first two columns are the
controller without its SPEF wiring, the last two with it.

.. list-table::
   :header-rows: 1

   * - row
     - slow
     - fast
     - slow, wiring
     - fast, wiring
   * - wlen_after_address (t_wlen_margin_ps, at least 50 ps)
     - 305.96 ps
     - 142.83 ps
     - 299.39 ps
     - 139.84 ps
   * - read_access (at 1.08 V, at most 4 ns)
     - 2.5223 ns
     - 1.5792 ns
     - 2.5546 ns
     - 1.5995 ns
   * - header_ir_drop (at most 20 mV)
     - 11.32 mV
     - 15.842 mV
     - 11.349 mV
     - 15.855 mV
   * - precharge_after_wordline (at least 100 ps)
     - 438.76 ps
     - 148.3 ps
     - 438.7 ps
     - 148.35 ps
   * - wake (at most 60 ns)
     - 42.63 ns
     - 41.12 ns
     - 42.68 ns
     - 41.13 ns
   * - wake_intact (0 bits)
     - 0 bits
     - 0 bits
     - 0 bits
     - 0 bits

With the wiring, wake_vdda_retention was 2.26 mV at slow and 0.063 mV at fast. At typ the model bench's own run of the access deck (1.2 V) gave a margin of
190.90 ps. At sf and fs, ``signoff sim signoff/sibra.toml access --corner sf --at
vdd=1.08`` (and the same at fs) gave a margin of 239.54 ps and 253.52 ps,
read_access of 1.9837 ns and 2.0111 ns, header_ir_drop of 9.775 mV and
12.871 mV, and precharge_after_wordline of 317.33 ps and 353.49 ps.

The figures at typ, sf and fs are without the wiring. The access runs took 350 s (slow) and 324 s (fast) of CPU, the wake runs
140 s and 126 s. The times below are taken from CLK crossing VDD/2 at the
macro's pin (edge 1 of the access bench, edge 2 of the wake):

======================================  ========  ========
crossing of VDD/2                       slow      fast
======================================  ========  ========
EN rises                                0.545 ns  0.249 ns
last row line (``pa0`` falls)           0.745 ns  0.338 ns
WLEN rises, access bench                1.051 ns  0.481 ns
WLEN rises, wake bench                  1.136 ns  0.502 ns
WLEN rises before CLK_WL, wake bench    0.796 ns  0.346 ns
======================================  ========  ========

The last line is the earlier wake figure from doc/notes/controller-flow.rst.
WLEN now rises 0.34 ns later at slow and 0.16 ns later at fast, which the
access time carries. The README's read_access of 2.17 ns at slow comes from an
earlier commit, so it is no like-for-like baseline for the 2.52 ns above.
