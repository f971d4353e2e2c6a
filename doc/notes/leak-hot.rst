Retention leakage at fast, 85 C
===============================

The leak bench at the fast corner (``signoff sim signoff/sibra.toml leak --corner fast``)
gives 253.45 nA for the schematic array,
1.4% over the 250 nA stretch goal. Nearly all of it is off current of the
cross-coupled pair at 0.8 V (392 pA for the 0.30 um NMOS and 485 pA for the
0.15 um PMOS of each cell), with about 2 pA of gate current.

Longer channels raise it in this kit (the same leak bench at fast on scratch copies of the
schematic cell: latch
L = 0.15 um gives 307.5 nA, 0.26 um 707 nA, 0.50 um 1232 nA; access
L = 0.15 um 268.1 nA). The stretch row is printed unmet and gates nothing.
A narrower pull-down would lower it at the cost of the cell ratio, and is left
for the corner work.

Those figures held the array on an ideal 0.8 V rail with bare bitlines. The leak bench
holds the whole macro in the state that a sleep entry leaves: the controller samples
SLEEP high, RET and ISO rise, the header switches VDDA to VRET, precharge is off and, since
the controller holds both column selects low while ISO is high, both column gates are off.
In its first runs, 100 ns long, the bitlines floated from the last precharge, the highest
level that they can reach, so the array figures below are upper bounds. Every current into
the array is read at its own ground pin (doc/notes/array-ground-pin.rst).

=================  ==========  ==========
figure             typ         fast
=================  ==========  ==========
i_array_nA         2.34        325.95
i_vdd_nA           20.27       985.79
i_vret_nA          0.92        145.39
VDDA (V)           0.800       0.800
bitlines (V)       1.24        1.29
=================  ==========  ==========

Runs: ``signoff sim signoff/sibra.toml leak --corner typ`` and ``--corner fast``,
schematic, estimated wire loads. At fast the bitlines still fall by 21 mV over the 100 ns
window, so their settled level, and the current at it, are lower. What still feeds the
array from VDD in retention is off current: the VDD header into VDDA, and the precharge and
column devices onto the bitlines. The stretch row stays unmet at fast with the bitlines at
their highest level.

In ``bash .ci/run`` on commit c27a2cf, with the array built from the extracted tile and its
estimated wire loads removed, the same bench gave i_array_nA = 0.82 at typ and 318.47 at
fast, and the macro drew 19.3 nA from VDD and 0.93 nA from VRET at typ (schematic periphery,
extracted bit cells).

Settled levels
--------------

The bitlines and data lines float in retention and settle where their leakage in and out
balance. The bench now sleeps for 1 s with the clock stopped and takes its currents and
drifts over the last 100 ms, and it prints whether every bitline and data line moved by less
than 1 mV over that window. The data lines are held at VDD by their keepers
(doc/notes/data-line-keeper.rst), so the bitlines settle near VDD through the off column
gates.

=================  ==========  ==========  ==========
figure             slow        typ         fast
=================  ==========  ==========  ==========
i_array_nA         0.0249      2.44        327.84
i_vdd_nA           0.714       18.35       1154.6
i_vret_nA          0.0315      0.893       145.2
bitlines (V)       0.693       1.121       1.193
data lines (V)     1.080       1.200       1.320
=================  ==========  ==========  ==========

Runs: ``signoff sim signoff/sibra.toml leak`` at each corner, periphery schematic with
estimated wire loads, array extracted. The slow run slept 1 s, the typ and fast runs 100 ms
with their figures taken over the last 10 ms. Every line was settled (drift under 1 mV).
Before the keepers the bitlines at fast settled at 0.736 V with 305.2 nA into the array
(hand-run 100 ms sleep from the same deck, schematic periphery).

At fast, 145 nA of the 328 nA comes from VRET through the cells, and the other 183 nA enters
from VDD through the off precharge devices and column gates, along the bitlines and through
the off access devices into the cells that store a zero. The three recorded attempts (a
longer latch channel, a longer access channel, and the bitlines at their settled level instead
of their highest) did not bring the row under 250 nA. Holding the bitlines below VRET in
retention would remove most of the bitline share, but it needs a precharge on VDDA or a
bitline clamp, and an array current probe that also counts the current that leaves the cells
through the bitlines. The stretch row stays unmet at 327.84 nA, and stays in signoff/pending.
