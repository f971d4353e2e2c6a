SIBRA-64 power by part
======================

The power bench (benches/sibra64_power.sp, typed out by
scripts/type_benches64.py) writes and reads the eight words of row 63 in turn at
50 MHz, 0xA5 and 0x5A alternately, and averages the supply currents over those
16 access cycles. Each part of the macro takes VDD through its own 0 V source in
spice/sibra64_macro.sp, so the bench reads the power of each part from the
current of its source.

The table comes from ``signoff sim signoff/sibra64.toml power --corner typ``
with the circuits of commit bc0137d (tt, 1.2 V, 27 C; schematic periphery,
routed controller, reduced array from the extracted bit cell; 708 s of CPU,
21,960 iterations).
All eight reads returned their word.

======================  ==========================================  ========
part                    source in the macro                         power
======================  ==========================================  ========
bitlines                precharge and equalize of the 64 columns    299.4 uW
controller and clock    routed controller with its clock tree        89.3 uW
timing chains           WLEN, SAE and precharge timing cells         68.1 uW
wordline and decoder    predecoders, NAND3s and wordline drivers     23.5 uW
sense and write         column mux, write drivers, sense amplifiers  23.3 uW
array and header        header pair and the cells on VDDA             1.5 uW
whole macro             VDD and VRET                                505.1 uW
======================  ==========================================  ========

The row's limit is 250 uW, so the figure stands in signoff/pending.

Why the bitlines take most
--------------------------

Every access opens the wordline on all 64 columns, and the bitlines of the 56
unselected columns discharge as in a read until the wordline falls. In a read of
row 63 at typ the wordline is above VDD/2 from 1.3 to 3.2 ns after CLK. SAE
fires at 1.83 ns with a split of 152 mV on the data lines of the far column, but
WLEN falls only 0.7 ns after SAE and the wordline follows it 0.64 ns later,
through the WLEN-gated predecoder, the NAND3 and the wordline driver. By then the
falling bitline of an unselected column is at 0.36 V, a swing of 0.84 V, and
precharge restores it after CLK falls. In a write the wordline is open from 1.3
to 2.55 ns. These times come from a scratch run of five accesses built with the
functions of scripts/type_benches64.py (reads and writes of words 511 and 510,
the same schematic periphery and reduced array), which the project does not
keep.

The parts other than the bitlines already add up to 205 uW. Even a bitline
swing held to the 100 mV that the sense amplifier needs would leave little of
the 250 uW, so the controller and the timing chains must shrink as well.

Attempts
--------

==  ===========================================================  ========  ==========================
#   change                                                       power     result
==  ===========================================================  ========  ==========================
0   first cut: SAE chain 24 stages, SAE hold 5, write chain 16   505.1 uW  the power bench above
1   SAE hold 1 stage, write chain 10 stages                      469.4 uW  not kept
1b  as 1, with an SAE chain of 20 stages                         461.9 uW  not kept
==  ===========================================================  ========  ==========================

Attempts 1 and 1b were run on the five-access scratch deck above (the first cut
gives 491.8 uW on that deck), so their figures compare with 491.8 uW, not with
the bench. Shortening the chains cut the bitline power from 296 to 273 and
263 uW and left the write margin at 634 and 615 ps, but with 20 SAE stages the
split at SAE fell from 152 to 108 mV at typ, too thin for the slow corners. The
gain is 5 to 6%, against a factor of two that is needed, so the first cut keeps
its chains.

The next attempt is the one that the plan gives: the bitlines split into two
32-cell halves with their own precharge, which halves the capacitance that every
access swings. The controller's clock tree and the timing chains are the next
largest parts after that.

A bench fault on the way
------------------------

The first run of the power bench read eight wrong bits: the deck preloads the
checkerboard, but its first read, which only sets Q, expected the inverse
checkerboard, as the pattern deck's does. The expectation now follows the
preload, and the run above reads every word right. The power figures of the two
runs are the same.
