SIBRA-64 power by part
======================

The power bench (benches/sibra64_power.sp, typed out by
scripts/type_benches64.py) writes and reads the eight words of row 63 in turn at
50 MHz, 0xA5 and 0x5A alternately, and averages the supply currents over those
16 access cycles. Each part of the macro takes VDD through its own 0 V source in
spice/sibra64_macro.sp, so the bench reads the power of each part from the
current of its source.

The table comes from ``signoff sim signoff/sibra64.toml power --corner typ``
(tt, 1.2 V, 27 C; schematic periphery, routed controller, reduced array from
the extracted bit cell), first with the circuits of commit bc0137d (one
wordline a row), then with a wordline per word (the working tree that became
commit 2618e77, with its resized row decoder, at trtol 3; 678 s of CPU,
23,002 iterations). All eight reads returned their word in both runs.

======================  ==========================================  ==========  ==============
part                    source in the macro                         first cut   wordline
                                                                                per word
======================  ==========================================  ==========  ==============
bitlines                precharge and equalize of the 64 columns    299.4 uW    47.2 uW
controller and clock    routed controller with its clock tree        89.3 uW    89.2 uW
timing chains           WLEN, SAE and precharge timing cells         68.1 uW    52.7 uW
wordline and decoder    row decoder, local wordlines                 23.5 uW    29.7 uW
sense and write         column mux, write drivers, sense amplifiers  23.3 uW    24.3 uW
array and header        header pair and the cells on VDDA             1.5 uW     1.7 uW
whole macro             VDD and VRET                                505.1 uW   244.8 uW
======================  ==========================================  ==========  ==============

With a wordline per word a write takes 5.73 pJ and a read 4.01 pJ, each the
energy from VDD and VRET over its own 20 ns cycle, averaged over the eight
writes and the eight reads of the bench. The row's limit is 250 uW, so the row
is met, 5.2 uW under it. The kit's own 512 x 8 macro, RM_IHPSG13_1P_512x8_c3,
takes 12.1 pJ a read and 16.0 pJ a write at 1.2 V and 25 C in its typical
Liberty, about 700 uW at 50 MHz alternating read and write.

Why the first cut's bitlines took most
--------------------------------------

Every access of the first cut opened the wordline on all 64 columns, and the
bitlines of the 56 unselected columns discharged as in a read until the
wordline fell. In a read of row 63 at typ the wordline was above VDD/2 from 1.3
to 3.2 ns after CLK. SAE fired at 1.83 ns with a split of 152 mV on the data
lines of the far column, but WLEN fell only 0.7 ns after SAE and the wordline
followed it 0.64 ns later, through the WLEN-gated predecoder, the NAND3 and the
wordline driver. By then the falling bitline of an unselected column was at
0.36 V, a swing of 0.84 V, and precharge restored it after CLK fell. These times
come from a scratch run of five accesses built with the functions of
scripts/type_benches64.py (reads and writes of words 511 and 510, the same
schematic periphery and reduced array), which the project does not keep.

A half-selected column loses a charge set by its cell current and the time that
the wordline is open, not by its capacitance, so splitting the bitlines into
two halves would have saved only about 28% of it. A wordline per word opens no
half-selected column at all: only the eight accessed bitlines move, fully in a
write and by about 0.25 V in a read, and the other 56 stay precharged.

Attempts
--------

==  ===========================================================  ========  ==========================
#   change                                                       power     result
==  ===========================================================  ========  ==========================
0   first cut: SAE chain 24 stages, SAE hold 5, write chain 16   505.1 uW  the power bench above
1   SAE hold 1 stage, write chain 10 stages                      469.4 uW  not kept
1b  as 1, with an SAE chain of 20 stages                         461.9 uW  not kept
2   wordline per word, stop latch, precharge of each column      244.8 uW  kept, row met
    select, precharge devices halved
==  ===========================================================  ========  ==========================

Attempts 1 and 1b were run on the five-access scratch deck above (the first cut
gives 491.8 uW on that deck), so their figures compare with 491.8 uW, not with
the bench. Shortening the chains cut the bitline power from 296 to 273 and
263 uW and left the write margin at 634 and 615 ps, but with 20 SAE stages the
split at SAE fell from 152 to 108 mV at typ, too thin for the slow corners. The
gain was 5 to 6%, against a factor of two that was needed.

Attempt 2 is the wordline per word of the plan's design review (S2) with the
precharge of S3: each column select has its own precharge line, so an access
switches one line of 24 precharge gates instead of one of 192, and the
precharge devices are half as wide.

What is left
------------

Of the 245 uW, the controller and its clock take 89 uW. Its clock tree is five
sg13g2_buf_8 for 27 flip-flops, chosen for 0.22 ns of latency at slow, and its
output buffers drive the 645 um COL and WEN lines. A gated clock saves little in
this bench, because every cycle is an access and the controller loads its
address, data, column and enable registers in every cycle by design. Only the
three state flip-flops of the sequencer hold in the active state. A clock gate
for them (sg13g2_slgcp_1, 4.98 fF on its clock pin in the typical Liberty at
1.2 V and 25 C) would take 8.3 fF of flip-flop clock pins (2.77 fF each, for
sg13g2_dfrbpq_1) off the tree and add its own pin, a net 3.3 fF, or about
0.24 uW at 1.2 V and 50 MHz before the gate's own latch power. That is under
0.1% of the macro, so no clock gate is built. Gating the address and data
registers when CS is low would change what the controller drives in an idle
cycle and save nothing in this bench. The timing chains
take 53 uW, most of it WLEN (about 200 fF), the selected precharge line (about
145 fF) and SAE (about 180 fF) once an access, and the bitlines 47 uW, of which
the full swing of eight bitlines in each write is about 32 uW. The 200 uW aim
is not reached.

A bench fault on the way
------------------------

The first run of the power bench read eight wrong bits: the deck preloads the
checkerboard, but its first read, which only sets Q, expected the inverse
checkerboard, as the pattern deck's does. The expectation now follows the
preload, and the run above reads every word right. The power figures of the two
runs are the same.
