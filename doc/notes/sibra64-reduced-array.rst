SIBRA-64 reduced array
======================

The macro benches of SIBRA-64 (pattern and power, and later access and wake) run
the reduced array, because a transient of all 4,096 cells is too slow for CI.
sibra/reduced.py builds it from the netlists that signoff hands the bench, the
drawn and extracted bit cell and the 64 x 64 array of its instances
(spice/sibra64_array.sp), and never from a hand-written copy. You build the same
file from the schematic netlists with::

    make build/benches/sibra64_array_reduced.sp

Whole cells and loads
---------------------

The cells below are kept whole. They hold the twelve words that the benches
access: the eight words of row 63 and column select 7 of rows 0, 1, 31 and 62
(words 7, 15, 255 and 503).

=======================  =====================================  =====
cells                    why                                    count
=======================  =====================================  =====
row 63, every column     farthest row from the sense amplifiers    64
rows 0, 1, 31 and 62,    critical column select, farthest from     32
columns 8k + 7           the decoder
=======================  =====================================  =====

Every other cell is replaced by its load: both access devices with the inner
node of the BL side tied to VSS, so that its bitline leaks as against a read of
a one, the pull-up of the side that stores one with that node and its MIM
capacitor, and every wiring capacitor of the extracted tile. The node that
stores one hangs on VDDA through the on pull-up, so VDDA sees the whole array's
load, as RP3 of the design review asks.

Lumped loads
------------

The wordlines of the 59 rows that no bench accesses never rise, so their loads
are lumped. Each column gets one load 59 times as strong (``m=59`` on its three
devices, 59 times each capacitor and the MIM width), with the access gates on
VSS. Each of those rows gets one wordline load of its 128 access gates
(``m=64``) and its capacitors to the wordline, the far nodes on VSS. The loads
of rows 0, 1, 31 and 62 stay one per cell, because their access devices open
onto the bitlines while their wordline is high.

===================  ===========  ===========
array                PSP devices  instances
===================  ===========  ===========
whole cells          576          96
loads, rows 0 to 62  672          224
lumped, by column    192          64
lumped, by row       118          59
===================  ===========  ===========

With the lumped loads the pattern deck at typ holds 4,700 PSP devices in all
(1,558 of them in the array and 1,236 in the routed controller) and 16,618
equations (``rusage all`` on the first 92 ns of the pattern deck at typ, run by
hand on the schematic periphery and this reduced array). The
whole cells also hold 192 MIM capacitors, which are not PSP devices. An early
scratch deck of eight accesses, with ideal sources in place of the controller,
ran its 211 ns in 133 s of CPU with the loads lumped, and had reached only 52 ns
after 12 minutes with every load on its own when it was stopped.

Comparison with the whole array
-------------------------------

The comparison of the reduced and the whole array at typ (access time within
2%, bitline leakage within 10%, VDDA settling at wake within 5%) has not been
run. It needs the access, leak and wake decks of SIBRA-64, which are not built
yet, so it stands in signoff/pending as ``sibra64-reduced-check``. Until it is
run, the lumping is not shown to leave those figures unmoved.
