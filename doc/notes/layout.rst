Bit cell and array layout
=========================

The drawn core of SIBRA is the 6T bit cell with its two MIM capacitors, tiled into the
16 x 16 array. Both are drawn by short Magic Tcl scripts in ``layout/``:
``sibra_tile.tcl`` holds the tile as one procedure, ``sibra_bitcell.tcl`` draws it once
with its port labels, and ``sibra_array.tcl`` draws it 256 times, mirrored in x on odd
columns and in y on odd rows, and labels the array's ports. The array is drawn flat, so
its only labels are its own ports. Build both with::

    make layout          # build/layout/sibra_bitcell.gds, build/layout/sibra_array.gds
    make doc-plots       # doc/plots/sibra_tile.png, sibra_array.png and offset_sweep.png

.. image:: ../plots/sibra_tile.png

The schematic ``cells/sibra_bitcell.sch`` is the LVS reference of the tile, and
``spice/sibra_array.sp`` that of the array. Device sizes are those of the schematic.

Tile
----

=====================  ==============================================
tile                   10.08 x 5.38 um, 54.23 um2
array                  161.28 x 86.08 um, 13,883 um2
q and qb plates        Metal5, 4.0 x 4.0 um, 1.64 um apart
MIM capacitors         cap_cmim 2.8 x 2.8 um, 0.6 um inside each plate
=====================  ==============================================

signoff reports the area of the drawn shapes' bounding box, which the N-well and
implants make slightly larger (54.53 um2 and 13,893 um2).

The devices sit in a core 8.68 um wide in the middle of the tile. The pull-down and
access devices share one N+ strip along the wordline, with the VSS source contact in the
middle, and the two pull-ups share a P+ strip in the N-well above it with the VDDA
contact in the middle. The q side is on the left and the qb side is its mirror image on
the right, except that the two cross-coupling wires on Metal1 cross the middle at
different heights.

===========  ======  =================================================================
port         layer   route
===========  ======  =================================================================
BL, BLB      Metal2  vertical, near the tile's sides, through every row
WL           Metal3  horizontal across the tile, to both access gates
VDDA         Metal1  rail along the top edge, Metal2 straps beside the bitlines
VSS          Metal1  rail along the bottom edge, Metal2 strap in the middle, TopMetal1
===========  ======  =================================================================

Each tile has its own substrate tap under the VSS rail and its own N-well tap under the
VDDA rail, so every N+ area lies within a few um of a substrate tie for any array size.
Mirrored rows share the rails, the taps and the N-well along their common edges.

Plates
------

Each storage node is the bottom plate (Metal5) of its MIM. A via stack from Metal1 to
Metal4 lands on a tab below the plate, 0.81 um clear of the MIM as MIM.i asks. The top
plates (the device's first terminal) are joined by a TopMetal1 band over both TopVia1
fields, and a TopMetal1 neck runs from the band down to a Metal5 island in the middle of
the bottom edge, which a stack from the VSS rail reaches. The neck is 0.60 um clear of
both MIMs (MIM.e).

Wiring on a storage node stays when the MIM is removed and raises the critical charge of
the capacitor-free cell, so the tile is wider than the devices need: the plates are
1.64 um apart, and TopMetal1 does not cover the Metal5 ring around each MIM.
doc/notes/retention-gain-wiring.rst describes the first tile, whose gain was too low.

Sign-off
--------

signoff/sibra_array.toml is the configuration of kind analog for both cells. It holds
the typ, slow and fast corners of signoff/sibra.limits.toml and the array's leakage row.
Run it, or extract one cell while drawing::

    signoff run signoff/sibra_array.toml
    signoff extract signoff/sibra_array.toml sibra_bitcell

Both cells have no violation in the kit's KLayout rules and match their schematics
(8 devices for the tile, 2,048 for the array). Density and antenna rules are not run.
Magic's own rule check flags MIM.e where the TopMetal1 band crosses a MIM edge, while
the kit's KLayout deck, which signoff runs, does not.

The kit's LU.b flags only an N+ area that lies wholly beyond 20 um of a substrate tie, so
the project's own check (``make lub``, scripts/check_lub.py) stands in for it: every part
of every N+ area outside the N-well must lie within 20 um of a contacted substrate tie.
It finds no violation in the array (256 N+ areas, 144 ties, since mirrored rows share
their ties) nor in the tile (``make lub LUB_GDS=build/layout/sibra_bitcell.gds``).

The planted layout fault ``tests/faults/mim_plate_open.patch`` cuts the TopMetal1 band on
the q side, so the q MIM's top plate floats in every tile. LVS of the array catches it
(``signoff run signoff/sibra_array.toml --only faults``).

Extracted figures
-----------------

Magic extracts capacitance only. The tile has 9.74 fF of wiring and the array 2,482 fF.
The q node of the tile carries the following wiring:

=========  ========
to         fF
=========  ========
VSS        1.46
qb         0.49
VDDA       0.33
WL         0.21
BL         0.09
=========  ========

The figures below come from the extracted tile or array, except where the schematic is
named. CPU seconds are those that the bench prints.

==========================  =============================  ===========  =========
figure                      run                            value        cpu_s
==========================  =============================  ===========  =========
retention gain, -40 C       qcrit_retention, fast          2.53         16.6
retention gain, 85 C        qcrit_retention, fast          2.67         16.4
retention qcrit, -40 C      qcrit_retention, fast          14.19 fC
retention qcrit, 85 C       qcrit_retention, fast          13.97 fC
bare cell qcrit, -40 C      qcrit_retention, fast          5.61 fC
active qcrit, -40 C         qcrit_active, typ              21.24 fC     5.2
active qcrit, 85 C          qcrit_active, typ              20.58 fC     4.8
array retention leakage     leak_array, typ                2.33 nA
==========================  =============================  ===========  =========

The retention gain at -40 C, the lower of its two temperatures at every corner, is
2.80 at typ, 2.78 at slow, 2.89 at sf and 2.75 at fs, from the same bench at each
corner. The commands were::

    signoff sim signoff/sibra.toml qcrit_retention --corner fast
    signoff sim signoff/sibra.toml qcrit_active --corner typ
    signoff run signoff/sibra_array.toml

The schematic cell gives a retention gain of 3.38 at fast, -40 C in the same bench with
``--schematic``. The extracted cell keeps a gain of at least 2.5, which leaves room for
the wiring that the schematic benches leave out.

The leakage bench ``benches/leak_array.sp`` holds VDDA at 0.8 V from an ideal source,
every wordline at VSS and every bitline at 0.8 V from a second ideal source, which is
the highest level that a bitline reaches from the array's own rail. The cells start in a
checkerboard, preloaded by ``build/benches/checkerboard_ic.sp`` (``make
leak-array-preload``), and the current is averaged from 10 to 30 ns. It counts both
sources: 2.33 nA in all, 0.72 nA of it through the bitlines. In the macro, VDD can lift
the bitlines further through the off precharge devices, which this bench leaves out.

Array in the macro benches
--------------------------

signoff/sibra.toml simulates the extracted bit cell in every row that holds it. The
array stays schematic there, with its estimated wire loads in spice/sibra_macro.sp,
because the macro decks preload nets inside the array by their schematic names, which
signoff does not rename in a cell instantiated below the deck's top level.

The extracted array itself runs in the access bench. A copy of ``benches/access.sp``
whose preload names the extracted nets (``xdut.xarray.xrRcC_q``), run with ``signoff
sim ... access --corner typ`` and the array's layout key, read every bit correctly:

================================================  ==============  ========
array in the access bench at typ, 1.08 V          t_access_ns     cpu_s
================================================  ==============  ========
extracted, estimated loads still in the macro     1.75            242
extracted, cwl, cbl, cblb and cvdda removed       1.72            235
================================================  ==============  ========

Once the macro decks preload the array by names that reach the extracted netlist, the
array gets its layout key in signoff/sibra.toml and those estimated loads go. The loads
that run across all columns (cpre, csae, cwlen, ccol0, ccol1, cwen) stay, and were
estimated for a 110 um array, against 161 um now.

