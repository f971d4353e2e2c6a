Column slice bring-up
=====================

Figures here are from read_mc runs (``signoff sim signoff/sibra.toml read_mc``) on the
schematic column slice.

The first SAE chain had 16 stages and gave a 331 mV split at slow, about
0.28 ns of access time spent waiting. It now has 10 stages, which give
125 mV at the worst of 30 mismatch samples at slow.

The first read_mc bench took 72 s of CPU a sample (7 cycles, ``tran 20p``, the
whole decoder). It now runs 6 cycles with a 1 ns maximum step (the split is
within 5 mV of a 10 ps run) and the decoder's row path only, in 12 to 25 s.

At typ the operating point of the bench with ``.ic`` failed in gmin stepping;
with ``.nodeset`` in its place one cell stayed metastable at 0.52 V. The bench
keeps ``.ic`` and sets ``.options noopiter``.

A sense enable that fired in a write could pass unseen when the written data
equalled Q, so read_mc checks that SAE stays low in every write cycle.
