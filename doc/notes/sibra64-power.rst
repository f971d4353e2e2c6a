SIBRA-64 power by part
======================

The power bench (benches/sibra64_power.sp, typed out by
scripts/type_benches64.py) writes a whole word and then reads the word written
two cycles before, in turn at 50 MHz, 0xA5 and 0x5A alternately, and averages
the supply currents over 16 access cycles. The row address moves at every cycle
among rows 0, 1, 31, 62 and 63, the words that the reduced array holds whole, so
all three predecode groups switch at 10 of the 16 moves (2.31 groups a move,
against 2.25 for random rows), and the column select moves at 11. Each part of
the macro takes VDD through its own 0 V source in spice/sibra64_macro.sp, so
the bench reads the power of each part from the current of its source.

The table comes from the power bench at typ (tt, 1.2 V, 27 C; schematic
periphery, routed controller, reduced array from the extracted bit cell, the
whole row decoder). The first column is ``signoff sim signoff/sibra64.toml
power --corner typ`` with the row decoder of commit 2618e77, on a copy of the
working tree that became commit c36adf8 with the cells of 2618e77, at
``trtol=3`` (1,484 s of CPU, 25,305 iterations). The second is the present
decoder in ``bash .ci/run`` on a clean clone of commit 5243946, at ngspice's
default tolerances (1,146 s, 20,157 iterations). At ``trtol=3`` the present
decoder gave 281.5 uW in the CI run of c36adf8, 0.4 uW more. All nine reads
returned their word in every run.

======================  ============================================  ==========  ==========
part                    source in the macro                           decoder of   present
                                                                       2618e77     decoder
======================  ============================================  ==========  ==========
bitlines                precharge and equalize of the 64 columns       46.9 uW     46.5 uW
controller and clock    routed controller with its clock tree         103.8 uW    101.9 uW
timing chains           WLEN, SAE and precharge timing cells           52.5 uW     53.1 uW
wordline and decoder    row decoder, local wordlines                   71.7 uW     51.2 uW
sense and write         column mux, write drivers, sense amplifiers    25.6 uW     25.6 uW
array and header        header pair and the cells on VDDA               2.9 uW      2.9 uW
whole macro             VDD and VRET                                  303.3 uW    281.1 uW
======================  ============================================  ==========  ==========

A write takes 6.37 pJ and a read 4.87 pJ, each the energy from VDD and VRET over
its own 20 ns cycle, averaged over the eight writes and the eight reads of the
bench. The row's limit is 250 uW, so the row is missed by 31.1 uW and stands in
signoff/pending. The kit's own 512 x 8 macro, RM_IHPSG13_1P_512x8_c3, takes
12.1 pJ a read and 16.0 pJ a write at 1.2 V and 25 C in its typical Liberty,
about 700 uW at 50 MHz alternating read and write.

Row decoder power hidden by a fixed row
---------------------------------------

Until commit 2618e77 the power bench wrote and read only the eight words of
row 63, each read taking the word just written, so A[8:3] never changed in the
measured window and the row decoder never switched. It gave 244.8 uW, under the
row. Ordinary reads and writes move the row, and each move charges the
predecode line of every group that moves (344 um of wire at 70 fF, 16 NAND3
inputs and the driver's own junctions), the predecode NAND2s and address
complements ahead of it and two row selects behind it. On the present bench the
same circuit drew 303.3 uW, 71.7 uW of it in the wordlines and decoder,
against 29.7 uW with the row fixed.

The bench now moves the row at every cycle, and the decode path is the smallest
that still settles both row selects ahead of WLEN with every address bit
moving, with two more replica stages in sibra64_wlen, twelve, to cover its
longer delay. Three sets of sizes were run on the power bench at typ (schematic
periphery, reduced array), each on a copy of the working tree, while the decks
still let the step grow to 5 ns
between the edges (doc/notes/sibra64-bench-cpu.rst):

==  ====================================================================  ========  ===========  ========
#   decode path (address complement, predecode NAND2, predecode           whole     wordline     result
    driver, NAND3, row select driver, N and P in um)                      macro     and decoder
==  ====================================================================  ========  ===========  ========
1   0.6/1.2, 1.6/1.0, 4/6.5, 1.0/0.7, 1.2/2.2; local gate's row select    288.6 uW  58.8 uW      not kept
    pull-up 0.3 um; replica 10 stages
2   0.5/1.0, 1.2/0.8, 3/5, 0.6/0.4, 0.8/1.4; as 1; replica 12 stages      283.4 uW  53.6 uW      not kept
3   0.4/0.8, 1.0/0.6, 2.5/4, 0.45/0.3, 0.6/1.1; as 2                      280.8 uW  51.3 uW      kept
==  ====================================================================  ========  ===========  ========

The local gate's row select pull-up only holds ``wl_n`` high in the rows that an
access leaves unselected, since a row select never falls while CW is high, so
it went from 0.8 to 0.3 um in every attempt. A hand deck of sibra64_rowdec and
sibra64_wordlines alone on one supply (schematic), rows 0 and 63 in turn at
typ, which the project does not keep, gave 54.2 uW for the decoder of 2618e77 and 38.2, 31.2
and 28.2 uW for the three attempts, of which 15.3 uW is the predecode wire
alone (the same deck with those capacitors removed). The sizes of attempt 3
slowed the decode from the address to the row select by 42 ps at fast and
66 ps at typ on that deck, and the two replica stages add about 40 and 57 ps.
With the present largest step of 1 ns the sizes of attempt 3 give the 281.1 uW
of the table above.

No row decoder reaches the row. In the run of the table the parts other than the
wordlines and decoder take 229.9 uW. The word enables and the local
wordline fire in every access whatever the decoder, and took 29.7 uW with the
row fixed (the run of 2618e77 on the row-63 bench), and the 37 predecode line
rises of the 16 cycles need 11.7 uW for their wire alone. That is about 272 uW
before the decoder's own gates.

What is left
------------

Of the 281 uW, the controller and its clock take 102 uW. Its clock tree is five
sg13g2_buf_8 for 27 flip-flops, chosen for 0.22 ns of latency at slow, and its
output buffers drive the 645 um COL and WEN lines. A gated clock saves little in
this bench, because every cycle is an access and the controller loads its
address, data, column and enable registers in every cycle by design. Only the
three state flip-flops of the sequencer hold in the active state. A clock gate
for them (sg13g2_slgcp_1, 4.98 fF on its clock pin in the typical Liberty at
1.2 V and 25 C) would take 8.3 fF of flip-flop clock pins (2.77 fF each, for
sg13g2_dfrbpq_1) off the tree and add its own pin, a net 3.3 fF, or about
0.24 uW at 1.2 V and 50 MHz before the gate's own latch power. That is under
0.1% of the macro, so no clock gate is built. The timing chains take 53 uW,
most of it WLEN (about 200 fF), the selected precharge line (about 145 fF) and
SAE (about 180 fF) once an access, and the bitlines 47 uW, of which the full
swing of eight bitlines in each write is about 32 uW. The 250 uW row needs
about 31 uW from these parts, and the 200 uW aim about 81 uW.

Why the first cut's bitlines took most
--------------------------------------

The first cut ran on the row-63 bench of that time. There it took 505.1 uW,
and the wordline per word of 2618e77 244.8 uW:

======================  ==========  ==========
part                    first cut    wordline
                                     per word
======================  ==========  ==========
bitlines                 299.4 uW     47.2 uW
controller and clock      89.3 uW     89.2 uW
timing chains             68.1 uW     52.7 uW
wordline and decoder      23.5 uW     29.7 uW
sense and write           23.3 uW     24.3 uW
array and header           1.5 uW      1.7 uW
whole macro              505.1 uW    244.8 uW
======================  ==========  ==========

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

Attempts on the first cut
-------------------------

==  ===========================================================  ========  ==========================
#   change                                                       power     result
==  ===========================================================  ========  ==========================
0   first cut: SAE chain 24 stages, SAE hold 5, write chain 16   505.1 uW  the row-63 bench
1   SAE hold 1 stage, write chain 10 stages                      469.4 uW  not kept
1b  as 1, with an SAE chain of 20 stages                         461.9 uW  not kept
2   wordline per word, stop latch, precharge of each column      244.8 uW  kept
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

A bench fault on the way
------------------------

The first run of the power bench read eight wrong bits: the deck preloads the
checkerboard, but its first read, which only sets Q, expected the inverse
checkerboard, as the pattern deck's does. The expectation now follows the
preload. The power figures of the two runs were the same.
