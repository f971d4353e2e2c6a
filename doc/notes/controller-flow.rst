Controller place and route
==========================

The controller (rtl/sibra_ctrl.sv) is placed and routed by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on its ihp-sg13g2 platform, from
synthesis to the final report. The flow reads the RTL as it is when it runs and
names no signal inside it, so a change to the sequencer needs no change here.
The routed block is 104 x 104 um with its power ring, and holds 18 flip-flops,
5 clock buffers, 2 dummy clock loads and 40 port and repair buffers (1,432 um2
of cells). One of its outputs, CLK_WL, is a leaf of the clock tree that clocks
the WLEN replica (doc/notes/wlen-clock-leaf.rst).

You run it with ``make flow``, which calls ``bash flow/run_flow.sh``, or as the
command bench ``flow`` of signoff/sibra.toml::

    signoff sim signoff/sibra.toml flow --out build/signoff/sim-flow

The script empties build/flow, copies the flow settings into build/flow/design
and runs the flow there on two threads (``FLOW_THREADS`` changes that). It
then checks the final layout and times it, and prints the figures of the flow
rows. It exits non-zero when a flow step fails, a result is missing or a figure
cannot be read.

=========================  ==================================================
file                       contents
=========================  ==================================================
flow/config.mk             design settings of the flow
flow/sibra_ctrl.sdc        clock, port delays, drive and loads
flow/make_tracks.tcl       routing tracks on the cells' grid
flow/fastroute.tcl         global routing layers and their adjustment
flow/fill.tcl              filler placement ahead of detailed routing
flow/final_checks.tcl      DRC markers, antennas and placement of the result
flow/final_timing.tcl      timing of the result at one corner, derated
=========================  ==================================================

Constraints
-----------

========================  =======================================================
constraint                value and reason
========================  =======================================================
clock                     CLK, 20 ns (50 MHz)
input drive               100 ohm on every input and CLK, as in the macro benches
input delay, min          0.2 ns, where the macro benches launch the inputs
input delay, max          10 ns, half the period for the microcontroller's launch
output delay, max         outputs due 0.9 ns after CLK, the flip-flop and WLEN
                          share of the access budget at slow (not CLK_WL)
output delay, min         0 ns, since WLEN has fallen with CLK before the edge
                          (not CLK_WL)
output load               50 fF on COL and WEN (wiring and eight slices),
                          20 fF on the other outputs, CLK_WL included
========================  =======================================================

Flow settings
-------------

The settings below differ from the platform's defaults. Those marked found
were needed to get the flow through or the rows met, and the others follow the
kit's known traps.

========================================  ==========================================
setting                                   reason
========================================  ==========================================
``CORNERS = slow fast``                   repair sees both Liberty corners
``SETUP_SLACK_MARGIN = 0.05``             found: covers the 5% derate on the
                                          0.9 ns output paths
``HOLD_SLACK_MARGIN = 0.05``              covers the derate on the input hold paths
``CTS_ARGS``                              the stock arguments with the values below,
                                          and ``-no_insertion_delay`` so that the
                                          CLK_WL port buffer is a leaf sink
``-sink_clustering_size 8``               the Liberty fanout limit of 8 binds the
                                          clock tree's leaves as well
``-distance_between_buffers 100``         buffers along the root's wires, for the
                                          same limit
``-buf_list sg13g2_buf_8``                found: clock latency at slow 0.22 ns
                                          instead of 0.29 ns
``CORE_UTILIZATION = 20``                 found: at 30% the core is too narrow for
                                          the platform's TopMetal2 straps (PDN-0185)
``MAKE_TRACKS``                           0.48 um in x and 0.42 um in y on Metal1
                                          to Metal5, the cells' own grid
``FASTROUTE_TCL``                         layer adjustment 0.3 on Metal2 to Metal5
``FILL_CELLS``, ``PRE_DETAIL_ROUTE_TCL``  sg13g2_fill_1 and _2 without decaps,
                                          placed before the router runs so that
                                          its DRC markers cover them
========================================  ==========================================

Checks and timing
-----------------

The violations figure adds three counts on the final database
(6_final.odb): the detailed router's DRC markers, the nets that
``check_antennas`` flags, and the failures of ``check_placement``. The timing
takes the final SPEF that OpenRCX extracts from the routed layout with the
platform's rules, and runs one OpenROAD session a corner with that corner's
Liberty only (slow is 1.08 V and 125 C, fast 1.32 V and -40 C, the files that
the flow read). Each session sets a derate of 0.95 early and 1.05 late on cells
and nets. The derate figure is measured rather than copied: it is the change
of the arrival at the latest flip-flop output when the derate is set, taken on
both the early and the late side.

Both ``make flow`` and ``signoff sim signoff/sibra.toml flow --out
build/signoff/sim-flow`` on commit af5ff4b gave these figures (routed layout,
extracted wiring):

====================  ==========  ===================================
figure                value       worst path
====================  ==========  ===================================
violations            0
setup_slack_slow_ns   0.0444      ISO flip-flop to COL[0]
hold_slack_slow_ns    0.0898      D[7] to its data flip-flop
setup_slack_fast_ns   0.5317      ISO flip-flop to COL[0]
hold_slack_fast_ns    0.1502      D[2] to its data flip-flop
derate_pct            5.00
====================  ==========  ===================================

A whole run of commit af5ff4b took 57.2 s of CPU with ``make flow`` and 61.0 s
as the signoff bench (the sum over every tool that the script started), and
other runs of the same settings took up to 66 s. Global and detailed routing
are the longest steps, at about 5 s of elapsed time each.

Closing the slow corner
-----------------------

COL is the one output with a gate after its flip-flop (it is cleared while ISO
is high), so it sets the setup slack at slow. Each run below is ``bash
flow/run_flow.sh`` with the SDC as committed and the settings named:

=====  ============================================  ==================
run    settings                                      setup_slack_slow
=====  ============================================  ==================
1      clock buffers of the tree builder's choice    -0.0416 ns
       (buf_2), no setup margin
2      ``CTS_BUF_LIST = sg13g2_buf_8``               +0.0234 ns
3      and ``SETUP_SLACK_MARGIN = 0.05`` (kept)      +0.0444 ns
4      and ``BUFFER_PORTS_ARGS = -inputs``           +0.0539 ns
=====  ============================================  ==================

In run 1 the tree took 0.29 ns at slow, and the flow's own repair after the
clock tree stopped with COL still 0.035 ns short before the derate. Run 4 left
the outputs to the resizer, which put a buffer back on COL anyway. Its 10 ps
were not worth leaving the stock port buffering, so it was not kept.

Because the budget leaves about one gate after the output flip-flops, every
output must come straight from a flip-flop or through one gate, as COL does
now. A copy of this branch whose RTL decoded ISO, RET and READY from a
two-bit state register gave -0.222 ns at slow (``bash flow/run_flow.sh`` in
that copy with the settings of run 3, not committed).

Outputs against WLEN
--------------------

Before CLK_WL, the routed tree delayed the flip-flops against the WLEN
replica, which was clocked from the CLK pin. With the derate, the address and
EN reached the controller's ports 0.70 ns after CLK at slow and 0.30 ns at
fast (run 3), while WLEN rose 0.796 ns after CLK at slow and 0.346 ns at fast
in the wake bench (gate netlist without a tree). The address led WLEN by about
0.1 ns, less than the predecode that it must pass first, and the SDC could not
close this race.

The replica is now clocked from CLK_WL, a leaf of the same tree, and the
macro benches run the routed netlist. The access bench measures the margin of
WLEN over EN and the predecoded row lines (row ``wlen_after_address``),
306 ps at slow and 143 ps at fast. doc/notes/wlen-clock-leaf.rst gives every
figure.

With CLK_WL, ``bash flow/run_flow.sh`` gave these figures (48.7 s of CPU, the
same on one and two threads):

====================  ==========
figure                value
====================  ==========
violations            0
setup_slack_slow_ns   0.0265
hold_slack_slow_ns    0.0868
setup_slack_fast_ns   0.5246
hold_slack_fast_ns    0.1489
derate_pct            5.00
====================  ==========

The same script on commit 9d4322c, without CLK_WL, gave 0.0249 ns of setup
slack at slow, against the 0.0444 ns of af5ff4b above.

SIBRA-64 controller
-------------------

The SIBRA-64 controller (rtl/sibra64_ctrl.sv) is the same RTL with 6 row and
3 column address bits. Its eight column selects are decoded ahead of their
flip-flops, so no output of this controller has a gate after its flip-flop.
You run its flow with::

    bash flow/run_flow.sh sibra64_ctrl

The script works in build/flow-sibra64, so both flows can run side by side,
and takes its constraints from flow/sibra64_ctrl.sdc. These differ from those
of sibra in one line: COL and WEN are loaded with 150 fF, because they run
645 um across the 64 columns to the eight slices. ``make ctrl`` (or ``make
ctrl64``) runs this flow and converts the result into
build/ctrl/sibra64_ctrl_routed.spice, subcircuit sibra64_ctrl.

The routed block is 122 x 122 um and holds 27 flip-flops (2,212 um2 of cells).
The run at commit 3fa6c81 took 62.4 s of CPU and gave these figures:

====================  ==========  ===================================
figure                value       worst path
====================  ==========  ===================================
violations            0
setup_slack_slow_ns   0.0504      state flip-flop to RET
hold_slack_slow_ns    0.0783      A[8] to its address flip-flop
setup_slack_fast_ns   0.5365      state flip-flop to RET
hold_slack_fast_ns    0.1450      A[8] to its address flip-flop
derate_pct            5.00
====================  ==========  ===================================

The flow of sibra gave the figures of the table above unchanged on the same
commit.
