Logic bench
===========

The logic bench ctrl_tb (benches/ctrl_tb.sv) runs the macro's real-number model in Icarus, so
the controller RTL (rtl/sibra_ctrl.sv) drives the core model (model/sibra_core.sv) as it drives
the array. It checks the macro's cycles and data against the operation in the README and in
sequencer.rst, and counts every failed check. The row logic_bench holds that count at 0.

The model takes its parameters from benches/ctrl_tb_parameters.svh. These are typed by hand
from the typ figures in model.rst, and no check of the bench depends on them. The bench uses the
RTL's default SETTLE_CYCLES = 1.

Running it
----------

You can run the bench through signoff with::

    make ctrl-tb

which runs ``signoff sim signoff/sibra.toml ctrl_tb --out build/signoff/sim-ctrl_tb``, or alone
with ``python3 benches/ctrl_tb.py [--out FOLDER]``. The script compiles the RTL, the model and
the bench, runs them, and prints the bench's progress and FAIL lines followed by one line
``failures = N``. It exits with an error, and prints no failures line, when a source is missing,
Icarus fails to compile or run them, the run takes longer than 300 s, or the simulation prints
no failures line or more than one.

Checks
------

The clock runs at 50 MHz. The inputs of each edge are driven at least 9 ns ahead of it, and the
edge is checked 9 ns after it, while CLK is still high. The bench sees an access as a rise of the
core's WLEN, and records whether it writes and which row and column select it opens. At every
checked edge it compares these with the access that the edge must take, and compares READY, RET,
ISO and Q with the expected values. COL must be 00 whenever ISO is high.

The bench keeps its own copy of the 32 words. A write updates the copy, and a read sets the
expected Q to the copied word. Every other edge expects Q to keep its value. The data of each
word is distinct (the word number times 29, XOR 0xC6), so a read of the wrong word or a write
that lands where it must not shows in Q.

======================================  ==========================================================
case                                    what must happen
======================================  ==========================================================
reset with a write pending              READY and RET are low and ISO is high in reset, and the
                                        two edges in reset take no access. The first edge after
                                        the release, between edges, raises READY and takes no
                                        access.
writes and reads of distinct words      Each of the 32 words is written once, each write opens its
                                        own row and column select, and Q does not change. Every
                                        word is then read back in a scrambled order.
Q held                                  Q keeps its value through writes (one of them to the word
                                        last read) and through idle cycles with WE high and low.
sleep entry with CS and WE high         The entry edge takes no access, READY falls and RET and
                                        ISO rise. Two more edges that request a read and a write
                                        take no access.
CLK stopped in retention                For 10 periods CS, WE, A and D move and no edge or access
                                        is seen. READY is then still low, RET and ISO high and Q
                                        unchanged.
wake                                    CLK restarts with SLEEP high for one edge. Edge 0 lowers
                                        RET and takes no access, with READY still low. Edge 1
                                        raises READY and ignores its request (CS and WE high,
                                        another word and data). Edge 2 reads that word and returns
                                        its old data, and every word is then read back.
reset asserted in retention             RET falls at once, while ISO stays high and Q keeps its
                                        value. The edges in reset (SLEEP high at the first) take
                                        no access. The first edge after the release raises READY
                                        and takes no access, the write after it lands, and every
                                        word reads back.
unknown outputs                         The controller's 19 output bits (READY among them) are
                                        never X or Z from 1 ns into reset, nor is Q from the first
                                        read on.
======================================  ==========================================================

Q is unknown until the first read, as the output latch is after power-up, so the bench starts to
watch it there. Each output bit that is ever unknown counts as one failure, and so does each
error that the core reports (a wordline opened on the retention rail).

Planted fault
-------------

The fault ready_early (tests/faults/ready_early.patch) sends the sequencer from retain straight
to active at edge 0. READY then rises at edge 0, and the request at edge 1 writes word 17. Its
[[fault]] entry in signoff/sibra.toml rebuilds the controller with ``make ctrl`` and must fail
the row logic_bench.

Results
-------

``make ctrl-tb`` on the RTL as committed gave ``failures = 0`` with 946 checks passed, 102 reads
and 35 writes taken, and no unknown output bit. The whole run takes under a second.

The same ``signoff sim`` command on a clone of the branch with tests/faults/ready_early.patch
applied and ``make ctrl`` run gave ``failures = 6``, and signoff reported the row missed:

==========================  ============================================
edge                        failure
==========================  ============================================
edge 0                      READY is 1, expected 0
edge 0                      ISO is 0, expected 1
edge 1                      a write taken, expected none
edge 2                      Q is d4 (the data of edge 1), expected 2b
reads of word 17 (two)      Q is d4, expected 2b
==========================  ============================================

SIBRA-64
--------

The same bench runs the SIBRA-64 controller (rtl/sibra64_ctrl.sv) with the model sized to
64 x 64 cells and an 8:1 mux::

    python3 benches/ctrl_tb.py --macro sibra64

The logs go to build/ctrl/tb-sibra64 unless ``--out`` or ``$SIGNOFF_DIR`` names another folder.
Every case of the table above is run on all 512 words, COL must be the one-hot select of the
address's three low bits, and the controller has 27 output bits (READY among them). The upper 256
words take their data XOR 0x5A, so every word differs from each word one address bit away. The
model keeps the parameters of the 16 x 16 array, as no check depends on them.

On the RTL of commit 957e333 the bench gave ``failures = 0`` with 12,466 checks passed, 1,542
reads and 515 writes taken. With its column select decoded from the inverted address bits it
gave ``failures = 2057``, starting with the write of word 0, which opened column select
10000000 instead of 00000001 (a test in tests/test_ctrl_tb.py).
