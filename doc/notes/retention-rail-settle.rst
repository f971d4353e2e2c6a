Retention rail slow to settle at slow
=====================================

The wake bench checks VDDA against VRET from 20 ns after sleep entry to the end of
retention (row wake_vdda_retention, at most 10 mV). When the n-well load of the drawn array
was entered on VDDA (1.5 pF for 256 tiles of 25 um2 of well, against 0.5 pF estimated for the
first cut's smaller tile), the row failed at slow: VDDA was still 12.5 mV above VRET at
70 ns (``bash .ci/run`` on commit 9d471aa, schematic periphery with the extracted bit cells).

The cause is the retention header, 4 um wide with its n-well on VDD, which discharges VDDA
from 1.08 V into VRET with only 0.8 V of gate drive and its threshold raised by the body
bias. At ss and -40 C its time constant on 1.5 pF was about 6 ns.

The header was widened to 8 um (four fingers), and its gate driver to 1 and 2 um so that
the gate keeps its edge. ``signoff sim signoff/sibra.toml wake --corner slow`` then gave
0.89 mV, with t_wake unchanged at 42.29 ns, and the header bench at every corner kept no
overlap, at most 0.35 ns with both gates off and 1.98 ns to settle after wake (schematic).
