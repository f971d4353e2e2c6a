Sleep and wake sequencer
========================

The sleep and wake part of rtl/sibra_ctrl.sv is a three-state machine on CLK with a settle
counter. Its state register is encoded as {RET, ISO, READY}, so each of the three outputs comes
straight from a flip-flop and never from a decoder. The encoding is marked
``fsm_encoding = "none"`` to keep Yosys from recoding it, because RET drives the header pair and
ISO the column gates, and a glitch on either would reach the array.

======  ===  ===  =====  ==================================================
state   RET  ISO  READY  entered at
======  ===  ===  =====  ==================================================
active  0    0    1      the edge that ends the settle count
retain  1    1    0      every edge that samples SLEEP high, from any state
wake    0    1    0      the edge that samples SLEEP low in retain (edge 0),
                         or RST_N low
======  ===  ===  =====  ==================================================

EN and WEN are registered from CS, WE, SLEEP and the value of READY before the edge, so the edge
that raises READY takes no access. COL is 00 while ISO is high. Reset puts the sequencer in wake
with RET low, and CLK may stop in retain.

Settle counter
--------------

The parameter SETTLE_CYCLES sets the number of edges that the sequencer spends in wake. The
counter is loaded with SETTLE_CYCLES - 1 on reset and on every edge that does not keep the
sequencer in wake, and counts down while it stays there. Wake ends at the edge that finds it at
zero, so READY rises at edge SETTLE_CYCLES after edge 0, or at the SETTLE_CYCLES-th edge after
reset is released. SETTLE_CYCLES = 1 fits 50 MHz. The counter is then a constant, and Yosys
removes it: the gate netlist holds 18 flip-flops, as before, and 28 cells in all against 26.

Equivalence with the previous RTL
---------------------------------

``make ctrl-equiv`` compares the machine with the RTL of commit 7295e74, in which RET, ISO and
READY were computed from the sampled SLEEP and RET. The old file is taken with ``git show`` into
build/ctrl/equiv and renamed there; it is never committed. Two checks are run.

- A lockstep simulation in Icarus (tests/cases/ctrl/sibra_ctrl_lockstep_tb.sv) drives both
  designs with 500,000 cycles of fixed-seed random stimulus (seed 20240611): random CS, WE, A
  and D every cycle, SLEEP toggled with a probability of 1/4, reset asserted and released
  between edges in every state, and the clock stopped in retain. All 19 output bits are
  compared every 0.5 ns. The bench fails if a coverage count is zero.
- A proof with SymbiYosys (tests/cases/ctrl/sibra_ctrl_equiv.sby) on a miter of the two designs
  that starts in reset, by k-induction at depth 8. The asynchronous reset is modelled by
  Yosys's async2sync, so its timing within a cycle is left to the simulation.

For SETTLE_CYCLES above 1 the lockstep bench expects READY to be the old READY held over the
last SETTLE_CYCLES edges, and drops every access that the old design takes while the new READY
is still low. It also counts the edges from edge 0, or from the release of reset, to READY.

==============  ===================  ==========  ====================  =========================
SETTLE_CYCLES   check                mismatches  edges to READY        coverage (resets in active,
                                                 (new, old)            retain, wake)
==============  ===================  ==========  ====================  =========================
1               lockstep, 500,000    0           1, 1                  1298, 1729, 371
                cycles
1               k-induction proof    pass
2               lockstep, 500,000    0           2, 1                  984, 1729, 685
                cycles
==============  ===================  ==========  ====================  =========================

These are the results of ``make ctrl-equiv`` on the RTL as committed. The lockstep simulation
at SETTLE_CYCLES = 1 and the proof both failed, as they must, on copies of the RTL with the
reset state set to active or with SLEEP left out of WEN.

Reset test
----------

The bench ctrl_reset (benches/ctrl_reset.sv, run by benches/ctrl_reset.py) simulates the RTL and
the synthesised gate netlist, build/ctrl/sibra_ctrl_gates.v, with the kit's standard-cell
Verilog models. Every input is unknown at time 0 with RST_N low, the inputs are then driven with
a write pending, and reset is released between two edges. Every output bit is watched for X or Z
from 1 ns into reset until 8 edges after the release. The bench prints the count for each
netlist and their sum, unknown_outputs, which the row logic_reset holds at 0. The script stops
with an error if the gate netlist is missing or older than the RTL or scripts/synth_ctrl.tcl.

You can run it with ``make ctrl-reset`` or through signoff with
``signoff sim signoff/sibra.toml ctrl_reset --out build/signoff/sim-ctrl_reset``, which gave
0 unknown outputs on the RTL and 0 on the gate netlist. On copies with faults, the bench counted
8 unknown outputs on an RTL whose DW register had lost its reset, and 1 on a gate netlist whose
RET flip-flop was reset from CS.

For SIBRA-64, ``python3 benches/ctrl_reset.py --macro sibra64`` runs the same test on
rtl/sibra64_ctrl.sv and build/ctrl/sibra64_ctrl_gates.v (``make ctrl`` builds it), with its
27 output bits, and gave 0 unknown outputs on both at commit 957e333.

Logic bench
-----------

The sequence of the macro's ports, from reset through accesses, sleep, a stopped clock and wake
to a reset in retention, is checked on the RTL with the model as its array by the bench ctrl_tb
(row logic_bench). Its cases and results are in logic-bench.rst.

Macro benches
-------------

The macro benches simulate the controller's gate netlist, so wake and access were run again at
typ after the change (``signoff sim signoff/sibra.toml wake --corner typ`` and the same for
access), with the periphery as schematic and the array from the extracted tiles
(spice/sibra_array.sp).

======  ========================================  ===========
bench   figure                                    typ
======  ========================================  ===========
wake    t_wake_ns                                 41.37 ns
wake    edge of the first WLEN                    2
wake    errors                                    0
wake    vdda_ret_err_mv                           0.51 mV
access  t_access_ns at 1.08 V (read_access)       1.743 ns
access  t_access_ns at 1.2 V                      1.367 ns
access  errors, at 1.08 V and 1.2 V               0
access  t_pre_gap_ps at 1.2 V                     244.7 ps
======  ========================================  ===========
