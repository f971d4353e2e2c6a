Macro benches over their CPU budget
===================================

The bench table of the plan gives the pattern bench 20 minutes, the access and
power benches 2 minutes and the wake bench 4 minutes at one corner on one
core. The first whole runs took longer (schematic, ``signoff sim`` with five
runs side by side):

========  ===================  =====================
bench     plan                 measured cpu_s
========  ===================  =====================
pattern   20 min               1952 s at typ, 2068 s at sf,
                               2390 s at fast, 2688 s at fs
access    2 min                350 to 940 s
power     2 min                324 s at typ
wake      4 min                197 to 425 s
========  ===================  =====================

Loading the 2,500 PSP devices costs about 24 ms an iteration (59.9 s over
2,497 transient iterations in the first 110 ns of the pattern deck at typ,
``rusage all``, schematic), and every cycle needs many time points around its
edges. Two changes were made. The tight tolerance
(``reltol=1e-4``) is kept only in the access and read_mc decks, whose timing
and split figures move by 4% and 16 mV without it, which made the other macro
benches 1.7 times faster. The pattern bench is allowed 110 minutes a run so that
its five corners can run side by side in CI with every other bench of both
macros.

The pattern bench cannot lose cycles: 128 accesses are the checkerboard and its
inverse written and read on 32 words. Shortening it further would need a
cheaper cell model or fewer devices switching, which is left for the drawn
array.

The slow corner was a further three times slower than typ. The first 110 ns of the pattern
deck, run alone with ``rusage all`` (schematic, one ngspice thread), took the same number of
time points and iterations at both corners, 501 accepted points and about 2,750 iterations,
but the matrix factorisation took 114 s of the 193 s transient at slow (ss, 1.08 V, -40 C)
against 7 s at typ. The operating point took another 237 s. With ngspice's KLU solver
(``klu`` in the options of signoff/sibra.toml) the same run at slow took 68 s of transient,
2.4 s of it factorisation, and 67 s of operating point, with the same 2,753 iterations and
501 time points. KLU is now the solver of every bench; no bench runs ``.noise``, which KLU
does not support. The whole pattern run at slow then took 2137 s (0 errors), and at typ
1938 s against 1952 s with Sparse, where the device models, not the solver, take the time.
The access run at typ gave the same 1.706 ns with either solver.

The operating point was the next cost. The first 20 ns of the pattern deck at typ, run
alone by hand with the header that ``signoff sim`` writes (schematic, one thread, ``rusage
all``), took 88.1 s of analysis, of which the transient was 6.2 s: the operating point with
the 512 storage nodes held by ``.ic`` went through dynamic gmin stepping. Seven such runs
side by side took 320 s each for it. The macro decks (access, wake, pattern, power) now start
the transient from initial conditions (``tran ... uic``) on VDDA, the two header gates and
every storage node, with no operating point; every other node starts at 0 V and settles
while RST_N holds the controller reset. The same 20 ns then took 12.9 s at typ and 13.7 to
16.7 s at slow, fast, sf and fs, and at 20 ns all 256 cells held their preloaded state at
every corner (printed count of cells off their preload: 0). A ``.nodeset`` in place of the
``.ic`` lines cost 32.6 s and left 128 cells in the wrong state. At typ the access bench
gave the same 1.706 ns and power the same 107.01 uW as with the operating point, and the
pattern bench ran with 0 errors in 1821.5 s against 1938 s (``signoff sim``, schematic,
four macro benches side by side).

In the whole run of ``bash .ci/run`` in a clean clone of commit 7722bb7 (KLU, macro benches
from initial conditions, eight runs side by side on 8 cores, 53 minutes in all, schematic)
the pattern runs took 1653 to 1861 s, access 257 to 309 s, wake 114 to 142 s and power
187 s, all with 0 errors. In the run before this change, with the operating point, they took
2037 to 2310 s, 370 to 455 s, 198 to 240 s and 293 s, and the whole run 65 minutes. CI still
takes longer than the 30 minutes it aims at: the pattern runs start about 13 minutes into
``signoff run``, after the rows listed before them, and each then takes about 30 minutes.

The pattern deck was then cut to what the pattern needs: one idle cycle after reset, one read
that sets Q opposite to the first read of the pattern, the 128 accesses, and the last strobe.
It saves only VDD and the outputs, and takes a 1 ns step with a 1 ns largest step, so the
integrator shrinks it at the edges alone. Its preload and its read checks are include files
under build/benches, typed out by ``make benches``. The CPU time did not move: 1552.4 s at
typ after the cut against 1532.5 s before it, with three other runs beside it, so the time
points at the edges of the 130 cycles, not the step between them or the saved vectors, set
its length. The pattern bench stays the longest run of CI.

========  ============================================  ==========
bench     run (schematic, ``signoff sim``, one thread)  cpu_s
========  ============================================  ==========
pattern   typ, deck before the cut                      1532.5
pattern   typ, deck after the cut                       1552.4
access    typ, and typ at 1.08 V                        255.4, 259.7
access    fast, and fast at 1.08 V (14-stage chain)     260.6, 248.4
leak      typ                                           34.9
wake      typ (14-stage chain)                          103.1
power     typ (14-stage chain)                          168.5
leak      fast                                          35.3
========  ============================================  ==========

With the extracted bit cells in the array, the 14-stage precharge chain and the column gates
closed in retention, ``bash .ci/run`` on a clean clone of commit c27a2cf took 46 minutes on
8 cores (2768 s, rc 0). One run of each bench took: pattern 1483 to 1763 s, access 236 to
282 s, wake 97 to 111 s, power 185 s, leak 38 to 42 s, header 18 to 21 s, read_mc 12 to 25 s
a sample, qcrit_retention 11 to 13 s, qcrit_active 3.5 to 5 s and snm 0.2 to 0.4 s a sample.
The planted fault's rerun of read_mismatch took 341 s. The pattern runs still set the length.


With the whole array extracted in the macro benches, the 1 s sleep of the leak and wake benches
and the data-line keepers, ``bash .ci/run`` on a clean clone of commit 7295e74 took 59.8
minutes on 8 cores (3587 s): pattern 1762 to 2098 s a corner, access 250 to 313 s, power
202 s, wake 132 to 150 s, leak 62 to 64 s, header 24 to 30 s; the planted fault's rerun of
read_mismatch took 286 s and ran last. The pattern runs started about 13 minutes into
``signoff run`` and set the length.

Looser tolerances were tried on the first 20 cycles of the pattern deck at typ, run by hand
with the header that ``signoff sim`` writes (extracted array, one thread): 315 s as it stands,
281 s with ``reltol=2e-3``, 263 s with ``trtol=20`` and 200 s with both. With both, a read of
Q0 came out wrong, so the tolerances were not loosened. The pattern bench stays over its line
in the plan, and CI over 45 minutes (pending row pattern-cpu).

``bash .ci/run`` on a clean clone of 9d4322c (60 um VDD header, model bench added) took 44.5
minutes (2671 s), while two other jobs ran short simulations on the same machine: pattern 1328
to 1573 s a corner, access 203 to 262 s, model 275 s, power 147 s, wake 81 to 91 s, leak 38 to
39 s, and the one planted fault 254 s.

On 7f5b901 the macro benches run the routed controller, whose port buffers, clock tree and
SPEF wiring add their devices and edges to every cycle, and signoff holds four planted faults.
The same command took 68 minutes (4084 s): pattern 1880 to 2248 s a corner, access 301 to
372 s, model 401 s, power 207 s, wake 115 to 130 s, leak 49 to 51 s, header 15 to 19 s,
read_mc 9 to 14 s a sample. The spec check took 2936 s and the fault check 1084 s, most of it
the two faults that rerun read_mc's 150 runs, which signoff ran two runs at a time each. CI is
over the 45 minutes again (signoff/pending, ci-time).

The same command on 9abaa8f, which changes documents and the datasheet's table script only,
took 62 minutes (3740 s, spec 2752 s, faults 911 s) with the same figures in every row.

Where the pattern bench spends its time points
----------------------------------------------

The first 20 cycles (410 ns) of the pattern deck at typ, cut by ``scripts/cut_pattern.sh``
from the deck that ``signoff sim signoff/sibra.toml pattern --corner typ`` wrote on commit
9e0d742 and run by hand with ``rusage all`` (extracted array, one thread, beside one other
run of the same kind),
took 2620 accepted and 592 rejected time points and 14997 iterations: 128 points and about
730 iterations a 20 ns cycle, 4.7 iterations a point. The accepted points of cycles 2 to 18
fall around the edges of the clock as follows, as points a cycle:

=====================  ==================================================  =======  ===========
time after CLK rises   what switches                                       default     reltol 2e-3,
                                                                                       5 ns step
=====================  ==================================================  =======  ===========
0 to 0.1 ns            CLK ramp, a breakpoint at each end                  4.8      3.9
0.1 to 0.5 ns          clock tree, flip-flops, inputs launched at 0.2 ns   26.8     21.4
0.5 to 1 ns            EN, COL, PRE_N released, WLEN replica, WLEN         18.0     12.5
1 to 2 ns              wordline, write driver or SAE chain and latch, Q    10.3     7.3
2 to 10 ns             leakage only                                        11.9     7.6
10 to 10.1 ns          CLK ramp                                            4.9      3.9
10.1 to 10.5 ns        clock tree, WLEN falls                              18.2     14.2
10.5 to 11 ns          wordline and SAE fall, precharge delay chain        11.0     7.1
11 to 12 ns            precharge on, bitlines and data lines restored      13.0     9.9
12 to 20 ns            leakage only                                        9.8      5.8
=====================  ==================================================  =======  ===========

Within the edges the step is 15 to 80 ps, set by the error bound of the chains and latches
that switch one after another, and each breakpoint (CLK at 0, 0.1, 10 and 10.1 ns, the inputs
at 0.2 and 0.3 ns) restarts it at a few ps for three or four points. The points between the
edges come from the 1 ns largest step.

Changes were tried on the first 100 ns and on the first 20 cycles at typ in the same way
(accepted points):

======================================  ======  ==========  =======  ==========
change                                  points  iterations  cpu_s    kept
======================================  ======  ==========  =======  ==========
100 ns, default                         635     3542        96.9
100 ns, 5 ns largest step               599     3459        94.3     yes
100 ns, inputs as B sources             594     3683        90.0     no
100 ns, ``method=trap``                 489     2882        70.6     no
100 ns, ``abstol=1e-10``                635     3533        86.1     no
100 ns, ``vntol=1e-5``                  635     3482        88.6     no
20 cycles, default                      2620    14997       312.4
20 cycles, reltol 2e-3                  2058    11903       300.1    yes
20 cycles, reltol 2e-3, 5 ns step       1909    11523       272.3    yes
======================================  ======  ==========  =======  ==========

The B sources gave the inputs the same edges without breakpoints. The input breakpoints cost little: without them the integrator met the input edges with
rejected steps instead, and the iterations rose. Merging them with the clock's breakpoints
would need the inputs to change at the clock's corners, which moves them inside the 0.2 ns
of input delay that the controller's flow was closed against. The trapezoidal rule took
fewer points but put SAE 109 ps after the ``reltol=1e-4`` run (the default puts it 42 ps
after). The pattern deck then set ``reltol=2e-3`` and a 5 ns largest step, and still saves
only VDD and Q. The CPU times above come from
``/usr/bin/time`` with other jobs on the machine and vary by about 15% between runs of the
same deck, so the counts of points and iterations are the measure of a change.

With these settings on commit db66ba2, ``signoff sim signoff/sibra.toml pattern --corner typ``
gave 0 errors in 1799.8 s, and ``--corner slow`` 0 errors in 2112.8 s (extracted array,
periphery schematic, routed controller, the two runs side by side with six to eight other
simulations on the machine).

In ``bash .ci/run`` on a clean clone of f740e89 (40 minutes, 2412 s, on 8 cores) the pattern
runs took 1558 to 1847 s a corner with ``reltol=2e-3`` and read 16 bits wrong at fs, by an
integration error over the sense latch's decision (doc/notes/sense-latch-tolerance.rst).
The deck keeps the 5 ns largest step and has gone back to the default tolerance, which took
23% more CPU on the first 950 ns at fs (651 s against 530 s, side by side).

``bash .ci/run`` on a clean clone of 1e3c240, with the pattern deck at the default tolerance,
took 55 minutes on 8 cores (3329 s, rc 0, SIGNOFF PASS for sibra and sibra_array): spec 2999 s,
faults 196 s. One run of each bench took: pattern 1907 s at fast, 2098 s at typ, 2202 s at fs,
2252 s at sf and 2342 s at slow, access 294 to 336 s, model 447 s, power 203 s, wake 111 to
131 s, leak 60 to 62 s, header 20 to 21 s, column 14 to 16 s, read_mc 8 to 16 s a sample,
qcrit_retention 41 to 56 s and qcrit_active 13 to 15 s (the 3 x 3 block), snm 0.6 to 1.0 s a
sample. The pattern runs started first and ended 40 to 50 minutes into the run, about 1.2
times their CPU time, since the runs of both configurations share the 8 cores; the last
access run ended after them, and the fault check followed.

The same command on a clean clone of d740516, which changes only documents and a plot, took
41 minutes (2462 s, spec 2174 s, faults 186 s) and wrote the same spec/values.csv. Its runs
took: pattern 1764 to 2077 s, access 280 to 326 s, model 382 s, power 188 s, wake 113 to
119 s, leak 49 to 54 s, header 17 to 18 s, column 11 to 14 s, read_mc 9 to 15 s a sample,
qcrit_retention 40 to 46 s, qcrit_active 9 to 13 s and snm 0.4 to 0.7 s a sample; the pattern
runs ended 31 to 36 minutes in. The same benches thus took 8 to 15% more CPU a run in the run
before, on a machine just started, and the whole run 14 minutes more. CI came under the 45
minutes that it aims at once and over it once, with the pattern runs setting its length both
times, so the item stays listed with both figures (signoff/pending, ci-time).

One simulation runs twice in CI: the model bench runs benches/access.sp at typ (375 to 382 s
in the two runs above) for the transistor side of model_access, and the access bench runs the
same deck at typ for read_access's twin rows. signoff runs each bench in its own folder with no
order between them, so the model bench cannot take the access bench's result; the repeat is
not on the path that sets CI's length (the model run ended 42 minutes into the 1e3c240 run,
before the last pattern run).
