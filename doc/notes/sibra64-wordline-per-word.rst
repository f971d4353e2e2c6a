SIBRA-64 wordline per word
==========================

Each row of SIBRA-64 carries eight local wordlines, one for each word of the row.
Local wordline ``WL(8r + w)`` of row r reaches the eight cells of word w, in
columns w, 8 + w, ..., 56 + w, so an access opens the eight cells that it reads
or writes and no other. Bit k of every word stays in columns 8k to 8k + 7, and
neighbouring cells of a row still belong to different words. The local
wordline index is the word address itself.

Decode and enable
-----------------

The row decoder (spice/sibra64_rowdec.sp) decodes A[8:3] into 64 row selects
``RS0`` to ``RS63`` and is no longer gated by WLEN, so a row select moves only
when the row address does. The local wordlines (spice/sibra64_wordlines.sp)
hold one word enable for each column select and one local gate for each word:

================  =====================================  ==============================
cell              function                               load
================  =====================================  ==============================
sibra64_cwdrv     ``CW[w] = COL[w] AND WLEN``, NAND2     CW line along the 64 rows:
                  and line driver                        64 local gates and 344 um
sibra64_lwl       NAND2 of ``RS[r]`` and ``CW[w]``,      local wordline: 16 access
                  and the local wordline driver          gates and a 645 um track
================  =====================================  ==============================

The decoder is sized for both edges from the address to the row select
(sibra64_ainv, sibra64_pnand2, sibra64_pdrv, sibra64_nand3 and sibra64_rsdrv),
because the select of the row that an access leaves must fall before WLEN rises
as surely as the new one must rise, even when every address bit moves. A local gate whose old
row select is still high when its CW line rises opens a word of the wrong row.

WLEN therefore reaches a local wordline through three gates: the word's AND,
the local NAND2 and its driver. The wordline track of each local wordline runs
over all 64 tiles of its row, while the extracted tile holds only its own
10.08 um of it, so spice/sibra64_array.sp carries the other 56 tiles of track
as a wire load of 112.9 fF on each local wordline (0.2 fF/um of Metal3).

Self-timed wordline and sense enable
------------------------------------

One stop latch in sibra64_wlen ends WLEN. It is set by the read request of the
SAE chain (``RREQ_N``, four stages after WLEN in a read) or by the write-tracking
chain (16 stages after WLEN in a write), and it is cleared while CLK is low.
The same latch raises SAE in a read, through a NAND2 with the read enable and a
matching chain of 15 stages, so SAE keeps its own width until CLK falls and is
no longer cut by WLEN. The matching chain holds SAE back by the six gates from
the latch to the falling wordline (``kill_n``, the enable NAND, the WLEN
driver, the CW gate and driver, the local gate and driver), so the wordline
falls shortly after SAE. The sense amplifier's PMOS inputs isolate it at SAE,
so the split that it takes does not change when the wordline closes.

Precharge
---------

Only the eight columns of the accessed word move, so each column select has its
own precharge line, ``PRE_N0`` to ``PRE_N7``, driven by sibra64_predrv. The line
of the selected columns rises inside the precharge window ``PRE`` of the WLEN
cell. The other seven stay low, so their columns stay precharged through the
access, and every line is high while ISO is, so no bitline is precharged in
retention. ``PRE`` ends six replica stages after CLK rises, once the column
selects have moved, so the line of the previous access does not pulse. The
precharge devices of SIBRA-64 (sibra64_precharge) are half the width of
sibra's: they restore a written bitline within the low half of the clock, and
no unselected column needs restoring.

A slow stop path on the first run
---------------------------------

In the first transient of the rebuilt path the wordline fell 1.0 ns after the
stop latch was set, at typ. The enable NAND drove the eight CW gates directly as
an active-low line, each CW gate was a NOR2 with two 6 um PMOS in series on the
CW line, and the local driver was sized for the wordline alone: 86 ps from the
latch to ``kill_n``, 322 ps to the enable, 426 ps to the CW line and 352 ps to
the wordline. The enable NAND now drives WLEN through its own driver (4 and
8 um), the CW gate is a NAND2 with an inverter of 3 and 10 um on the line, and
the local gate and driver are 0.8 um and 2.5 and 6 um. SAE first came 300 ps
before the wordline fell with a matching chain of nine stages, and 127 ps with
fifteen. These figures come from hand runs of the first 34 to 74 ns of the
pattern deck at typ (schematic periphery, reduced array), which the project does
not keep; the rows of the pattern bench judge the circuit at every corner.

The old row select behind WLEN
------------------------------

The first pattern runs of the rebuilt path, with the decoder of the first cut
(sibra_inv and sibra_nand2 ahead of the predecode drivers, predecode drivers of
1.5 and 3 um, a NAND3 of 1.2 and 0.6 um and a row select driver of 0.6 and
1.2 um), missed wlen_after_address at every corner: -48.6 ps at typ, -60.5 at
slow, -46.3 at fast, -68.9 at sf and -33.3 at fs (``signoff sim
signoff/sibra64.toml pattern`` at each corner, schematic periphery, reduced
array). In every one of those accesses the line that settled last was the select
of the row left behind, which fell 160 ps after the new row's select rose, 45 ps
after WLEN at typ. The decoder had been sized for the rising select alone. The
falling path passes the address complement, a NAND2 with 0.45 um pull-ups into
the 4.5 um predecode driver, a 1.5 um pull-down on the 90 fF predecode line, a
NAND3 with 0.6 um pull-ups and a 0.6 um row select pull-down.

A second set of sizes, with the fall in mind (the decoder's own address
complement of 0.6 and 1.2 um and predecode NAND2 of 1.2 um, predecode drivers of
6 and 6 um, a NAND3 of 2.0 and 1.6 um and a row select driver of 2.0 and
2.4 um), let the old row go 113 to 293 ps before WLEN on hand runs of the deck's
first 80 ns at each corner, where the address moves by one bit. The pattern runs
at every corner then gave 57.8 ps at typ, 132.5 at slow, 30.3 at fast, 66.1 at
sf and 90.3 at fs. The worst access now moved from row 63 to row 0, so every
address bit fell and all three predecode lines of the new row rose through the
address complements, and the new row's select was the late one.

A third set (an address complement of 1.2 and 2.4 um, a predecode NAND2 of 2.4
and 1.6 um, predecode drivers of 6 and 10 um, the NAND3 of 2.0 and 1.6 um and a
row select driver of 2.0 and 3.6 um) held the row at every corner, 68.3 ps at
fast the least. A hand deck that moves from row 63 to row 0 at its fifth edge
gave 159 ps at typ and 98 ps at fast with these sizes, against 79 and 39 ps with
the second set and 216 and 138 ps with two more replica stages besides. That
set drew 42 uW more than a fixed row once the power bench moved the row at
every access (doc/notes/sibra64-power.rst). The decoder now has the smallest
sizes that hold the row with those two replica stages, twelve in all: an
address complement of 0.4 and 0.8 um, a predecode NAND2 of 1.0 and 0.6 um,
predecode drivers of 2.5 and 4 um, a NAND3 of 0.45 and 0.3 um and a row select
driver of 0.6 and 1.1 um. The pattern runs at every corner judge the row over
all the accesses that switch a select line (README).
