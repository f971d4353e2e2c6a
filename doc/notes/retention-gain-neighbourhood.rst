Retention gain in the array's neighbourhood
===========================================

The cell benches (qcrit_active, qcrit_retention with its gain, and snm) and ``make qcrit``,
``make offset-sweep`` and ``make rate`` strike the centre tile (xr1c1) of sibra_nbhd, a
3 x 3 block of tiles drawn by ``layout/sibra_nbhd.tcl`` with the same tile procedure as the
array and mirrored as its rows 0 to 2 and columns 0 to 2. Its centre is mirrored in both
axes, as every tile of an odd row and column is, and carries exactly the wiring of cell
xr7c7 of the extracted array. The benches list both sibra_bitcell and sibra_nbhd. The
block's schematic ``spice/sibra_nbhd.sp`` is typed out by ``scripts/gen_array.py``, and
signoff/sibra_array.toml signs the block off for DRC and LVS with the array.

A bench fails when the centre tile of the extracted block does not hold exactly the devices
of the lone sibra_bitcell. The capacitor-free block loses all 18 cap_cmim devices of the
nine tiles, and the bench states the neighbours' data that it sets.

Cause
-----

The cell benches used to strike the tile extracted alone. In the array the Metal5 plate
sat 0.12 um from the tile's top edge, so the plates of two mirrored rows faced each other
0.24 um apart, and those of neighbouring columns 0.44 um apart. That wiring stays when the
MIM capacitors are removed and raises the critical charge of the capacitor-free cell. The
lone tile gave a retention gain of 2.53 at fast, -40 C, and the centre of the block 2.34.

Neighbour data
--------------

The plates of the neighbours' q nodes face the centre's q, and those of their qb nodes face
its qb. Each of the four choices of ``--neighbours`` was run at fast, -40 C on the first
block and on the block of attempt 1 below (``python3 -m sibra.qcrit --mode retention
--corner fast --temp -40 --netlist build/extracted/sibra_bitcell.spice
build/extracted/sibra_nbhd.spice --neighbours DATA``). The critical charge of the hardened
block did not move with the data (15.16 fC in q1 and 16.70 fC in q0 before, 16.80 and
18.34 fC after), nor did that of the capacitor-free block in q1 and qb1 (6.481 and
6.301 fC). The capacitor-free block's q0 and qb0 cases, in fC:

=============================  ==========  ===========  ==========  ===========  ===============
neighbours' q                  q0 before   qb0 before   q0 after    qb0 after    gain, before
                                                                                 and after
=============================  ==========  ===========  ==========  ===========  ===============
same as the centre's q         8.531       8.531        8.347       8.373        2.339, 2.667
opposite to the centre's q     8.504       8.504        8.347       8.347        2.339, 2.667
low                            8.531       8.504        8.347       8.347        2.339, 2.667
high                           8.504       8.531        8.347       8.373        2.339, 2.667
=============================  ==========  ===========  ==========  ===========  ===============

The data moves no figure by more than the last step of the bisection (0.32%). A neighbour
whose facing node holds the same level as the struck node gives the highest figure of the
capacitor-free block, or one equal to it, in every case before and after, so the benches set
the same data by default and print it.

Node capacitance
----------------

The wiring of the centre tile's storage nodes in the extracted block, before (plates
0.12 um from the top edge, MIM 2.8 x 2.8 um) and after (plates centred in the tile's
height, MIM 2.8 x 3.4 um), from ``signoff extract signoff/sibra_array.toml sibra_nbhd``,
in fF. Every net that the extraction couples to the node is listed. For qb, the column
"net of q" names the mirrored net (BLB1 for BL1, xr1c0_qb for xr1c2_q).

======================  ======================================  ========  =======  =========  ========
net of q                what it is                              q before  q after  qb before  qb after
======================  ======================================  ========  =======  =========  ========
VSS                     ground, TopMetal1 band and rails        1.155     1.187    1.198      1.229
xr0c1_q                 same node of the next row               0.822     0.270    0.822      0.270
xr1c2_q                 same node of the next column            0.474     0.545    0.474      0.545
xr1c1_qb                other node of the tile                  0.486     0.478    0.486      0.478
xr2c1_q                 same node of the row beyond             0.149     0.324    0.150      0.324
VDDA                    array rail                              0.349     0.349    0.305      0.305
WL1                     own wordline                            0.210     0.231    0.211      0.232
BL1                     own bitline                             0.088     0.094    0.088      0.094
WL0                     wordline of the next row                0.018     0.016    0.018      0.016
WL2                     wordline of the row beyond              0.004     0.016    0.004      0.016
BLB1                    other bitline of the column             0.002     0.002    0.002      0.002
BL2                     bitline of the next column              0.002     0.000    0.002      0.000
xr1c0_qb, xr1c2_qb      other nodes of the columns beside       0.002     0.002    0.002      0.002
total                                                           3.759     3.512    3.760      3.512
======================  ======================================  ========  =======  =========  ========

The lone tile carries 2.57 fF on each node before and 2.63 fF after. Its plates see no
other plates, so 0.9 to 1.4 fF of each node's wiring exists only in the array.

Attempts
--------

Each attempt was drawn in ``layout/sibra_tile.tcl``, checked with ``signoff run
signoff/sibra_array.toml --only drc,lvs`` and run with ``signoff sim signoff/sibra.toml
qcrit_retention`` at the five corners, both temperatures.

=====  =======================================  ================  ========  ==============  ==============
no.    change                                   tile              node fF   gain at fast,   worst gain
                                                                            -40 C
=====  =======================================  ================  ========  ==============  ==============
0      none (plates 0.12 um from the top edge,  10.08 x 5.38 um,  3.76      2.339           2.339 (fast,
       MIM 2.8 x 2.8 um)                        54.23 um2                                   -40 C)
1      plates centred in the tile's height and  10.08 x 5.38 um,  3.51      2.667           2.667 (fast,
       0.6 um taller, MIM 2.8 x 3.4 um          54.23 um2                                   -40 C)
=====  =======================================  ================  ========  ==============  ==============

The node capacitance is that of the wiring on q (the table above), without the MIM. The
first attempt met the goal, so the tile keeps its size. The plate is 0.6 um taller to hold
the taller MIM and sits 0.39 um from the tile's top and bottom edges, so the plates of the
rows above and below are 0.78 um away where one of them was 0.24 um away. At fast, -40 C the
hardened block rose from 15.16 to 16.80 fC and the capacitor-free block fell from 6.48 to
6.30 fC.

Figures
-------

The critical charge of the centre tile of the extracted block at the 0.8 V rail, before and
after attempt 1, with the neighbours at the same data (the worst case is q1 or qb1 in every
run). The figures after come from ``signoff sim signoff/sibra.toml qcrit_retention --corner
typ,slow,fast,sf,fs``; those before from the same bench code, ``python3 -m sibra.qcrit
--mode retention --corner CORNER --temp -40``, on the first block's extracted netlist, at
-40 C only, with the opposite data.

=======  =====  ============  ================  ================  ==========
corner   temp   gain before   qcrit after (fC)  bare after (fC)   gain after
=======  =====  ============  ================  ================  ==========
typ      -40    2.568         17.39             5.864             2.965
typ      85                   17.28             5.596             3.088
slow     -40    2.537         15.78             5.373             2.938
slow     85                   15.78             5.257             3.003
fast     -40    2.339         16.80             6.301             2.667
fast     85                   16.54             5.957             2.777
sf       -40    2.667         18.80             6.088             3.088
sf       85                   18.63             5.828             3.196
fs       -40    2.497         16.03             5.544             2.892
fs       85                   15.93             5.373             2.965
=======  =====  ============  ================  ================  ==========

With the opposite data the gain after attempt 1 was the same within the bisection's
resolution at every corner (2.883 in place of 2.892 at fs, -40 C, and 2.667 at fast,
-40 C). The schematic block gives 3.89 at fast, -40 C (``--schematic``), since its tiles
have no wiring.

The qcrit_retention rows of ``bash .ci/run`` on a clean clone of 1e3c240 gave the same ten
critical charges and gains as the table's columns after attempt 1.

A run of qcrit_retention takes 50 to 63 s of CPU for one corner and temperature on the
block, against about 16 s on the lone tile, since each probe holds nine tiles.
qcrit_active takes 18 s and one sample of snm about 1 s.
