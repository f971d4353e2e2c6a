Strike campaign on the model
============================

The campaign strikes every cell of the model, on both storage nodes, with
both stored levels, in every phase of a cycle, at each charge of a sweep. It
runs the model with the parameters of one model run, so its figures belong to
that run's corner. CI does not run it.

Running it
----------

Run ``make model-check`` first, then::

    make strikes [MODEL_RUN=build/signoff/sim-model/spec/model/typ]

``python3 -m sibra.strikes`` writes the run's parameters into
build/strikes/parameters.svh and runs model/strike_tb.sv in Icarus once a
charge, with seed 1 (``--seed``) and the default sweep of 4 to 32 fC
(``--charges``). It stops with an error if the model run is missing, if any
Icarus run fails, or if a run does not report every phase and case.

Each run at one charge writes the whole array with all ones and then all
zeros, and for each level strikes node q and then node qb:

* every cell once in an idle cycle,
* the 16 cells of a row while its wordline is high, in a read and in a
  write of each of the 32 words,
* every cell once in retention, between sleep entry and wake.

The strikes fall at seeded random points in equal slots of each window. A
cell that flips is written back before the next group. The model reports the
phase it found at each strike time, and the bench counts an error when that
is not the phase that the sequence set up. At each charge that gives, for
each node and stored level, 256 strikes in idle, read, driven (the cell being
written) and retention, and 512 in half-select.

Result at typ
-------------

The run was ``make strikes`` on the parameters of the ``make model-check``
run at commit 4fb5745 that model.rst gives (typ, 1.2 V, 27 C, extracted
cell), seed 1. The figures
come from the model. Upsets over every cell, node and stored level:

=========  ======  ======  ======  =======  =========  ======
charge     idle    read    half    driven   retention  all
=========  ======  ======  ======  =======  =========  ======
4 fC       0       0       0       0        0          0
8 fC       0       0       0       0        0          0
12 fC      0       0       0       0        0          0
14 fC      0       0       0       0        0          0
15 fC      0       0       0       0        512        512
16 fC      0       0       0       0        1024       1024
17 fC      0       0       0       0        1024       1024
18 fC      0       512     0       0        1024       1536
19 fC      0       512     1024    0        1024       2560
20 fC      0       512     1024    0        1024       2560
22 fC      0       512     1024    0        1024       2560
24 fC      512     512     1024    0        1024       3072
26 fC      512     512     1024    0        1024       3072
28 fC      512     1024    2048    0        1024       4608
30 fC      1024    1024    2048    0        1024       5120
32 fC      1024    1024    2048    0        1024       5120
=========  ======  ======  ======  =======  =========  ======

Strikes a charge: idle 1024, read 1024, half 2048, driven 1024 and retention
1024. The lowest charge of the sweep that upsets each case:

=========  ======  ======  ======  ======
phase      q1      q0      qb1     qb0
=========  ======  ======  ======  ======
idle       24 fC   30 fC   24 fC   30 fC
read       18 fC   28 fC   18 fC   28 fC
half       19 fC   28 fC   19 fC   28 fC
driven     none    none    none    none
retention  15 fC   16 fC   15 fC   16 fC
=========  ======  ======  ======  ======

Retention is the worst phase, with the first upsets at 15 fC (the node
storing one, 14.55 fC in the block run). A read comes next at 18 fC. Every
cell of a phase upsets at the same charge, because the model gives all 256
cells the figures of the one extracted cell. The driven cell never upsets, by
the model's rule for a cell under its write driver. The run took 3.5 s of
CPU.
