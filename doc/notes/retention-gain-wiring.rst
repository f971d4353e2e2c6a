Retention gain of the first drawn tile
======================================

The first tile was 8.68 x 5.38 um, with the q and qb plates 0.24 um apart and
TopMetal1 covering both plates. Its extracted cell gave a retention gain of 2.19 at
the fast corner, -40 C (``signoff sim signoff/sibra.toml qcrit_retention --corner fast``),
against 3.38 for the schematic cell in the same run with ``--schematic``. The
critical charge of the capacitor-free cell rose from 3.56 to 7.14 fC, while that of the
hardened cell rose only from 12.03 to 15.64 fC.

The cause is the wiring on each storage node, which stays when the MIM capacitors
are removed: 1.19 fF between q and qb (the two Metal5 plates side by side, which the
cell sees about twice over because the nodes move in opposite directions) and 1.52 fF
to VSS, most of it TopMetal1 over the Metal5 ring around each MIM.

The tile was widened to 10.08 um, so the plates are 1.64 um apart, and TopMetal1 was cut
back to a band over both TopVia1 fields and a neck down to the VSS island. The q node now
carries 0.49 fF to qb and 1.46 fF to VSS, and the extracted gain at fast, -40 C is 2.53.
