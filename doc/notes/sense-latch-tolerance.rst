Sense latch misread under loose tolerances
==========================================

With ``reltol=2e-3`` and ``trtol=20`` the first 20 cycles of the pattern deck at typ read
Q0 wrong. The read is the one at edge 1 (CLK at 30 ns), which reads word 1 (row 0,
column 1, preloaded 0x00) while Q still holds its power-up level of 1.2 V. The cause is an
integration error: one 174 ps time step spans the whole decision of slice 0's sense latch.
The circuit reads correctly, with a margin, whenever the integrator takes that decision in
steps shorter than the decision itself, so no circuit change was made.

Runs
----

Each run is the pattern deck that ``signoff sim signoff/sibra.toml pattern --corner typ``
wrote on commit 9e0d742, before the deck set a tolerance of its own (extracted array,
periphery schematic, routed controller, one ngspice thread). ``scripts/cut_pattern.sh`` cut
it to 410 ns (20 cycles) with the read path of bit 0 saved and the options of the table
added, and it was run by hand with ``ngspice -b`` beside one other run.
``scripts/read_steps.py`` reads the waves. The header that signoff writes sets
``method=gear klu``, so ``reltol`` is 1e-3 and ``trtol`` 7 unless the table sets them.

==============================  ========  ========  ==========  =======  ==================
options                         accepted  rejected  iterations  cpu_s    Q0 at edge 1
==============================  ========  ========  ==========  =======  ==================
as signoff sets them            2620      592       14997       312.4    falls at 31.643 ns
reltol 2e-3                     2058      333       11903       300.1    falls at 31.593 ns
reltol 2e-3, trtol 20           1471      74        8472        180.5    stays at 1.2 V
reltol 1e-4, first 60 ns only   807       260       4026        88.8     falls at 31.605 ns
==============================  ========  ========  ==========  =======  ==================

The CPU times come from ``/usr/bin/time`` while other jobs shared the machine, and vary by
about 15% between runs of the same deck. The counts of points and iterations do not.

Read path at edge 1
-------------------

The times are crossings of VDD/2. The splits are taken where SAE crosses VDD/2. The decision
runs from SAE at 0.3 V, where the latch's tail device starts to conduct, to the first of
the sense nodes (``sa``, ``sab``) at VDD/2.

======================  =======  =======  =======  ========  ========  ==============
options                 WLEN     WL0      SAE      DL - DLB  sa - sab  steps over the
                        (ns)     (ns)     (ns)     (mV)      (mV)      decision (ps)
======================  =======  =======  =======  ========  ========  ==============
reltol 1e-4             30.735   31.037   31.264   -223      -139      8, 15 to 20
as signoff sets them    30.758   31.068   31.306   -235      -162      4, 40 to 61
reltol 2e-3             30.762   31.073   31.296   -207      -145      3, 69 to 88
reltol 2e-3, trtol 20   30.770   31.095   31.250   -146      +34       1, 174
======================  =======  =======  =======  ========  ========  ==============

With both tolerances loosened the error bound is 5.7 times that of the default. The
integrator took a 175 ps step from 30.964 to 31.139 ns, over the rise of WL0, and a 174 ps
step from 31.139 to 31.313 ns, over the rise of SAE from 0.27 to 0.79 V. At 31.139 ns the
sense nodes still had the right sign (``sa`` 1.213 V, ``sab`` 1.245 V) and the data lines a
split of 39 mV in the right direction. At 31.313 ns both sense nodes had fallen together, to
0.670 and 0.598 V, the wrong way round. ``sab_hit`` rose, ``set_n`` fell at 31.409 ns and
the output latch kept Q0 high. The first long step also moved WL0 late against SAE, from
227 ps to 156 ps, and left 146 mV on the data lines at SAE.

Cause
-----

SAE is an internal edge and sets no breakpoint, so the integrator meets it with the step
that the quiet nodes before it allowed. The latch takes about 125 ps to decide. A step
longer than that solves one implicit equation for the whole regeneration, and its solution
need not follow the sign of the input. ngspice accepted the step.

This is not a race in the circuit. In every run whose steps over the decision are under
90 ps the read is right, every edge of the read path lies within 45 ps of the
``reltol=1e-4`` run, the data lines carry 207 to 235 mV at SAE and the sense nodes 139 to
162 mV of the right sign. The latch's tail starts before the input devices have turned off
(SAE at 0.3 V against about 0.8 V), so the losing sense node dips with the data lines, to
0.75 V at ``reltol=1e-4``. The low-threshold taps stay at or below 7 mV over that dip, so only one
side of the output latch is set. The split itself is held by the read_split row, which
read_mc takes with ``reltol=1e-4`` and mismatch at every corner.

Misread at fs with reltol 2e-3
------------------------------

The pattern deck set ``reltol=2e-3`` after the runs above, which were made at typ, and it
read every bit right at typ and slow. In ``bash .ci/run`` on a clean clone of commit
f740e89 it read 16 bits wrong at fs (1.08 V, -40 C): every bit of word 13 (row 6, column 1)
at the read of CLK at 930 ns, and of word 29 (row 14, column 1) at 1250 ns, each 0x00 where
0xFF was written, while the other four corners read every bit right. Both reads follow a
read of 0x00 from the row before. The fs deck of that run was cut by
``scripts/cut_pattern.sh`` to 950 ns with the read path of row 6 saved, once as it stood and
once without its ``reltol`` line, and the two cuts were run by hand side by side (extracted array, periphery schematic,
routed controller, one ngspice thread each); a third cut
of the same deck to 960 ns, with the decoder and the neighbouring rows saved as well, ran at
``reltol=1e-4``. ``scripts/read_steps.py --edge 930 --vdd 1.08 --row 6`` reads the waves.
The accepted points are those of the waves; the rejected points, iterations and CPU come
from ``rusage all``.

======================  ========  ========  ==========  =====  =========  ========  ========  =============  =============  ============================  ===================
options                 accepted  rejected  iterations  cpu_s  WLEN (ns)  WL6 (ns)  SAE (ns)  DL - DLB (mV)  sa - sab (mV)  steps over the decision (ps)  Q0 at 930 ns
======================  ========  ========  ==========  =====  =========  ========  ========  =============  =============  ============================  ===================
reltol 1e-4, to 960 ns  14560     5246      76791       1357   930.931    931.326   931.611   +227           +121           7, 20 to 26                   rises at 932.096 ns
default                 5951      1609      36851       651    930.984    931.395   931.700   +244           +131           3, 57 to 64                   rises at 932.183 ns
reltol 2e-3             4481      861       29846       530    930.992    931.408   931.643   +172           +78            2, 94 and 143                 stays at 0 V
======================  ========  ========  ==========  =====  =========  ========  ========  =============  =============  ============================  ===================

The wider cut also ran at the default and at ``reltol=2e-3``, and placed every edge of the
table to the ps as the narrow cuts did. In all three of its runs only WL6 rises at 930 ns,
the other wordlines of rows 4 to 7 stay at or under 9 mV, and the cell holds its one. With
``reltol=2e-3`` the data lines carried 172 mV of the right sign at SAE and the sense nodes
78 mV, and in the 143 ps step from 931.649 to 931.792 ns both sense nodes fell together,
``sa`` to 0.45 V and ``sab`` to 0.65 V, the wrong way round. It is the error of the typ run
above: a step that spans most of the latch's decision, which takes
149 ps at ``reltol=1e-4``. Over the cut's 14 reads ``reltol=2e-3`` took each decision in two
to four steps, six of them in two, with a largest step of 93 to 143 ps, where at typ it had
taken three steps of 69 to 88 ps. The default took each in three or four steps of at most
72 ps and read every bit right, with SAE 89 ps after the ``reltol=1e-4`` run and 244 mV on
the data lines at SAE.

Tolerances of the long benches
------------------------------

The pattern bench counts wrong bits, and a count stays right as long as every latch
decision is taken in several steps. The deck keeps the default tolerance, which did so at
typ and at fs, and the 5 ns largest step between the edges (doc/notes/bench-cpu.rst).
``reltol=2e-3`` saved 21% of the iterations at typ and 19% in the fs cut, but took
decisions in two steps at fs, and ``trtol=20`` in one at typ, so neither is used.

The wake, power and leak benches keep the default tolerance. Their rows judge analog
figures (the wake time, the VDDA error in mV, the power and the retention currents), which
the tolerance moves, and this answer covers only reads that come out right.
