SIBRA-64 reduced array
======================

The macro benches of SIBRA-64 (pattern and power, and later access and wake) run
the reduced array, because a transient of all 4,096 cells is too slow for CI.
sibra/reduced.py builds it from the netlists that signoff hands the bench, the
drawn and extracted bit cell and the 64 x 64 array of its instances
(spice/sibra64_array.sp), and never from a hand-written copy.

Whole cells and loads
---------------------

The cells below are kept whole. They hold the twelve words that the benches
access: the eight words of row 63 and column select 7 of rows 0, 1, 31 and 62
(words 7, 15, 255 and 503).

=======================  ======================================  =====
cells                    why                                     count
=======================  ======================================  =====
row 63, every column     farthest row from the sense amplifiers     64
rows 0, 1, 31 and 62,    critical column select, farthest from      32
columns 8k + 7           the decoder
=======================  ======================================  =====

Every other cell is replaced by its load: both access devices with the inner
node of the BL side tied to VSS, so that its bitline leaks as against a read of
a one, the pull-up of the side that stores one with that node and its MIM
capacitor, and every wiring capacitor of the extracted tile. The node that
stores one hangs on VDDA through the on pull-up, so VDDA sees the whole array's
load, as RP3 of the design review asks.

Lumped loads
------------

With a wordline per word, only the whole cells ever see their local wordline
rise, since the benches access no other word. Every other cell of a column is
therefore lumped into one load of that column, with its access gates on VSS:
one load 59 times as strong in the columns 8k + 7 and 63 times in the others
(``m`` on its three devices, and the capacitors and the MIM width scaled). The
wire load of each local wordline's track stays for the 40 local wordlines of
rows 63, 0, 1, 31 and 62, whose gates and drivers are kept, and is dropped for
the other 472, which then touch nothing in the reduced array.

The local wordline gates are reduced the same way, from the netlist of
sibra64_lwl, by the same module (``reduce_wordlines``). The 40 gates of the
accessed rows stay whole. The 472 gates of the other rows never switch their
output, so they are kept as their loads: one load on each CW line, the devices
of the local gate that CW drives with ``m = 59``, and one on each of their row
selects with ``m = 8``. A lumped CW load has its gate output and inner node on
VDD, where the real node of a quiet row sits; with the inner node on VSS it
would short VDD to VSS while CW is high. The dropped drivers of those rows
leak from VDD: in a 5 ns run of each bank alone at typ with every select low
(schematic netlists, a hand run not kept), the whole bank drew 127 nA and the
reduced one 20 nA. The power
bench does not resolve the difference, and a leakage row of the macro's VDD
current must add it back.

===================  ===========  ===========
part                 PSP devices  instances
===================  ===========  ===========
whole cells          576          96
lumped, by column    192          64
local gates, whole   240          40
local gates, lumped  134          67
word enables         48           8
===================  ===========  ===========

Row decoder of the pattern bench
--------------------------------

The pattern bench also reduces the row decoder (``reduce_decoder``, from the
netlist of sibra64_nand3). The row gates and select drivers of rows 0, 1, 31,
62 and 63 stay whole. The other 59 rows never raise their select, so their
NAND3 and driver go: each of the twelve predecode lines gets one load of the
row gate inputs that it drives (13 to 16 gates, ``m`` on the input's NMOS and
PMOS, the top NMOS with both ends on the output at VDD and the lower ones on
VSS), and each quiet select line is held at VSS by 1 kohm, as its driver's NMOS
holds it. Those select lines then drive nothing, so the local wordline bank of
this bench has no loads on them and keeps only the eight CW loads.

The power bench keeps the whole decoder and the select loads. A row change
charges and discharges the stack nodes of the quiet NAND3s, and that charge
belongs in the power row.

==========================  =============  =============
part                        pattern bench  power bench
==========================  =============  =============
row decoder, PSP devices    148            596
local wordline bank         304            422
macro, PSP devices          3,842          4,408
==========================  =============  =============

The runner sibra/macro64.py builds the reduced files in the run folder and
swaps the includes of the typed decks for them. You build the same files from
the schematic netlists with::

    make build/benches/sibra64_array_reduced.sp build/benches/sibra64_wordlines_reduced.sp

and those of the pattern bench's decoder and bank with::

    make build/benches/sibra64_rowdec_reduced.sp build/benches/sibra64_wordlines_quiet_reduced.sp

Comparison with the whole array
-------------------------------

The comparison of the reduced and the whole array at typ (access time within
2%, bitline leakage within 10%, VDDA settling at wake within 5%) has not been
run. It needs the access, leak and wake decks of SIBRA-64, which are not built
yet, so it stands in signoff/pending as ``sibra64-reduced-check``. Until it is
run, the lumping is not shown to leave those figures unmoved.
