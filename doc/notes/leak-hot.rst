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
