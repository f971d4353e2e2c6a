Bit cell and array layout
=========================

The drawn core of SIBRA is the 6T bit cell with its two MIM capacitors, tiled into the
16 x 16 array. Both are drawn by short Magic Tcl scripts in ``layout/``:
``sibra_tile.tcl`` holds the tile and the array as procedures, ``sibra_bitcell.tcl`` draws
the tile once with its port labels, and ``sibra_array.tcl`` draws it 256 times, mirrored
in x on odd columns and in y on odd rows, and labels the array's ports. The array is drawn
flat, so its only labels are its own ports. ``sibra_nbhd.tcl`` draws a 3 x 3 corner of the
same array (sibra_nbhd), whose centre tile is mirrored in both axes as every tile of an odd
row and column is. The cell benches strike that centre tile, so that the plates of its
neighbours load it as they do in the array (doc/notes/retention-gain-neighbourhood.rst).
Build all three with::

    make layout          # build/layout/sibra_bitcell.gds, sibra_array.gds and sibra_nbhd.gds
    make doc-plots       # doc/plots/sibra_tile.png, sibra_array.png and offset_sweep.png

.. image:: ../plots/sibra_tile.png

The schematic ``cells/sibra_bitcell.sch`` is the LVS reference of the tile, and
``spice/sibra_array.sp`` and ``spice/sibra_nbhd.sp`` those of the array and the block,
both typed out by ``scripts/gen_array.py``. Device sizes are those of the schematic.

Tile
----

=====================  ====================================================
tile                   10.08 x 5.38 um, 54.23 um2
array                  161.28 x 86.08 um, 13,883 um2
3 x 3 block            30.24 x 16.14 um, 488.1 um2
q and qb plates        Metal5, 4.0 x 4.6 um, 1.64 um apart
plates of other tiles  0.44 um to the next column, 0.78 um to the next row
MIM capacitors         cap_cmim 2.8 x 3.4 um (14.8 fF), 0.6 um inside each plate
=====================  ====================================================

signoff reports the area of the drawn shapes' bounding box, which the N-well and
implants make slightly larger (54.53 um2, 13,893 um2 and 488.98 um2).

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
Metal4 lands on a tab at the plate's inner lower corner, outside the MIM, whose edge is
0.49 um away. The top
plates (the device's first terminal) are joined by a TopMetal1 band over both TopVia1
fields, and a TopMetal1 neck runs from the band down to a Metal5 island in the middle of
the bottom edge, which a stack from the VSS rail reaches. The neck is 0.60 um clear of
both MIMs (MIM.e).

Wiring on a storage node stays when the MIM is removed and raises the critical charge of
the capacitor-free cell, so the tile is wider than the devices need: the plates are
1.64 um apart, and TopMetal1 does not cover the Metal5 ring around each MIM. The plates
are centred in the tile's height, so that the plates of the mirrored rows above and below
are 0.78 um away on both sides. doc/notes/retention-gain-wiring.rst describes the first
tile, and doc/notes/retention-gain-neighbourhood.rst the plates of the second, which sat
0.24 um from those of the next row.

Sign-off
--------

signoff/sibra_array.toml is the configuration of kind analog for the three cells. It holds
the typ, slow and fast corners of signoff/sibra.limits.toml and the array's leakage row.
Run it, or extract one cell while drawing::

    signoff run signoff/sibra_array.toml
    signoff extract signoff/sibra_array.toml sibra_nbhd

The three cells have no violation in the kit's KLayout rules and match their schematics
(8 devices for the tile, 72 for the block, 2,048 for the array). Density and antenna rules
are not run.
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

Magic extracts capacitance only. The tile has 9.86 fF of wiring, the 3 x 3 block 86.4 fF
and the array 2,426 fF. The storage nodes of a tile inside the array carry the wiring below,
in fF, the same for the centre tile of the block and for cell xr7c7 of the array. The
nodes of the lone tile carry 2.63 fF each, since they see no other plates.
doc/notes/retention-gain-neighbourhood.rst gives every net, before and after the plates were
centred.

==================================  ========  ========
to                                  q         qb
==================================  ========  ========
VSS                                 1.19      1.23
same node of the next column        0.55      0.55
the other node of the tile          0.48      0.48
VDDA                                0.35      0.31
same node of the row beyond         0.32      0.32
same node of the next row           0.27      0.27
own wordline                        0.23      0.23
own bitline                         0.09      0.09
total                               3.51      3.51
==================================  ========  ========

The figures below strike the centre tile of the extracted block, with the neighbours'
nodes that face the struck node at its own level, except where the schematic is named.
CPU seconds are those that the bench prints for one corner and temperature.

==========================  =============================  ===========  =========
figure                      run                            value        cpu_s
==========================  =============================  ===========  =========
retention gain, -40 C       qcrit_retention, fast          2.667        59.5
retention gain, 85 C        qcrit_retention, fast          2.777        58.0
retention qcrit, -40 C      qcrit_retention, fast          16.80 fC
retention qcrit, 85 C       qcrit_retention, fast          16.54 fC
bare cell qcrit, -40 C      qcrit_retention, fast          6.30 fC
retention qcrit, worst      qcrit_retention, slow, -40 C   15.78 fC     62.5
active qcrit, -40 C         qcrit_active, slow             22.75 fC     17.9
active qcrit, 85 C          qcrit_active, slow             22.33 fC     17.6
hold SNM, 50 samples        snm, typ, 85 C                 307.6 mV     1.3
array retention leakage     leak_array, typ                2.33 nA
==========================  =============================  ===========  =========

The retention gain at -40 C, the lower of its two temperatures at every corner, is
2.965 at typ, 2.938 at slow, 3.088 at sf and 2.892 at fs, from the same bench at each
corner. The commands were::

    signoff sim signoff/sibra.toml qcrit_retention --corner typ,slow,fast,sf,fs
    signoff sim signoff/sibra.toml qcrit_active --corner slow
    signoff sim signoff/sibra.toml snm --corner typ
    signoff run signoff/sibra_array.toml

The schematic block, whose tiles have no wiring, gives a retention gain of 3.89 at fast,
-40 C in the same bench with ``--schematic`` (13.84 fC against 3.56 fC). The extracted block
keeps a gain of at least 2.5 at every corner and temperature.

The leakage bench ``benches/leak_array.sp`` holds VDDA at 0.8 V from an ideal source,
every wordline at VSS and every bitline at 0.8 V from a second ideal source, which is
the highest level that a bitline reaches from the array's own rail. The cells start in a
checkerboard, preloaded by ``build/benches/checkerboard_ic.sp`` (``make
leak-array-preload``), and the current is averaged from 10 to 30 ns. It counts both
sources: 2.33 nA in all, 0.72 nA of it through the bitlines. In the macro, VDD can lift
the bitlines further through the off precharge devices, which this bench leaves out.

Array in the macro benches
--------------------------

signoff/sibra.toml gives the array its layout key, so every deck that holds the array
(access, wake, leak, power, pattern, header) simulates the extracted array, flat with its
256 cells. The decks preload and check the storage nodes by the net names of the extracted
netlist (``xdut.xarray.xr0c0_q``). The column bench read_mc holds 32 extracted tiles of its
own, and the model's block runs hold the extracted array. spice/sibra_macro.sp
keeps estimated loads only for what the extraction leaves out: the periphery lines that
run across all 16 columns (cpre, csae, cwlen, ccol0, ccol1 and cwen, 161 um at about
0.2 fF/um) and the array's N-well on VDDA (cvdda). The access bench reads every bit
correctly on the array of the present tile:

==========================================  ==============  ========
access bench at typ, extracted array        t_access_ns     cpu_s
==========================================  ==============  ========
1.08 V (the row's supply)                   2.013           385
1.2 V                                       1.584           372
==========================================  ==============  ========

The command was ``signoff sim signoff/sibra.toml access --corner typ``.
