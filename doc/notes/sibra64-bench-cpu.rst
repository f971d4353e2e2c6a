SIBRA-64 bench CPU
==================

Each SIBRA-64 macro bench is one ngspice run of the whole macro on the reduced
array: 4,408 PSP devices (1,236 in the routed controller, 768 in the reduced
array, 596 in the row decoder, 422 in the local wordlines, 139 in each bit
slice, 100 in the WLEN cell, 56 in the SAE timing, 12 in each precharge driver
and 22 in the header). Loading the devices costs most of each iteration, so a
bench costs its iterations. Every SIBRA-64 bench runs at ngspice's default
tolerances with ``method=gear`` (signoff/sibra64.toml), and ngspice's own sparse
solver.

The table gives one run at each corner, one ngspice thread a run, from
``bash .ci/run`` on a clean clone of commit c36adf8 (schematic periphery,
routed controller, reduced array from the extracted bit cell), in which the
runs of both macros shared 8 cores. Iterations a cycle divide the iterations by
the simulated time in 20 ns clock cycles.

==========  ========  =====  ==========  ===========  ==============  =========================
bench       corner    cpu_s  iterations  time points  iterations a    content
                                                      cycle
==========  ========  =====  ==========  ===========  ==============  =========================
pattern     typ       3303   65,840      16,124       1,259           1,046 ns, 49 accesses
pattern     slow      3686   73,079      17,110       1,397
pattern     fast      3091   60,515      15,182       1,157
pattern     sf        3529   69,160      16,401       1,322
pattern     fs        3486   69,701      16,567       1,333
power       typ       1316   25,198      6,147        1,289           391 ns, 18 accesses
ctrl_tb     none      0.4                                             Icarus, RTL around the model
ctrl_reset  none      0.2                                             Icarus, RTL and gates
flow        none      62                                              OpenROAD, slow and fast timing
==========  ========  =====  ==========  ===========  ==============  =========================

The first cut's pattern took 59,903 iterations over 50 cycles at typ, about
1,200 a cycle, under ``trtol=3``. With a wordline per word the pattern takes
1,157 to 1,397 iterations a cycle at trtol 3 and a largest step of 1 ns, no
fewer than the first cut, and took 909 to 1,068 at the default tolerance at the
four corners where it ran through (below). The same pattern runs of 2618e77, at
a largest step of 5 ns, took 59,281 to 71,371 iterations and 1,740 to 2,092 s
each, six runs sharing 8 cores; the iterations now differ by 1 to 3%, while the
CPU of an iteration was 1.7 times as long on the machine of the table. Which
edges of the cycle set its time points was not measured. The figures for
ctrl_tb, ctrl_reset and flow come from the runs on bc0137d, and the controller
has not changed since. For ctrl_tb and ctrl_reset the figure is the user and
system time of the whole command under ``/usr/bin/time``, and for flow the CPU
of ``bash flow/run_flow.sh sibra64_ctrl``. The decks print their iterations and
time points with ``rusage``, and sibra/macro64.py passes them on as
``iterations`` and ``timepoints``.

The time-step failure of the first cut
--------------------------------------

The first cut ran every SIBRA-64 bench with ``trtol=3``, because at the default
truncation tolerance (trtol 7) its pattern deck stopped at 91.98 ns, on the
falling WLEN of its second write, with a time step too small. A run of that
commit (3e4e38c) by hand at the default tolerance found the cause. The step
before the failure took WLEN from 0.88 to 0.44 V while the first stages of the
three delay chains rose by 0.6 V. The next step was rejected on its truncation
error, and the twelve attempts after it, each a step eight times shorter, ran
ngspice's 100 Newton iterations without converging, down to the smallest step.
With ``set ngdebug`` the solution of those attempts is NaN. The circuit state
itself was sound. Every PSP device alone at its voltages of that time point gave
finite values, a restart from the saved node voltages ran through, and a
breakpoint that forced the next step to 5, 50 or 110 ps let the same run go on.
ngspice evaluates the OSDI devices at the last iterate and does not go back to
the accepted solution after a rejected attempt, so every shorter attempt starts
from the diverged point (read in ngspice's src/osdi/osdiload.c and dctran.c, not
tested further). The failure therefore comes from one large step across a fast
edge, not from a node of the circuit. The node that ngspice named, inside an
XOR2 of the controller, is only the first unknown after the supplies in a
solution that is NaN everywhere. Which device diverged first was not
established. trtol 3 and reltol 1e-4 both ran through, because they take
steps of 21 to 75 ps on that edge.

The rebuilt wordline path ran at the default tolerance (``method=gear``
alone) through the pattern at typ, slow, fast and fs and through the power
bench, in 47,546 to 55,830 iterations and 1,400 to 1,633 s a pattern run. At sf
the pattern stopped at 773.0 ns, 3 ns after the edge at 770 ns, after 1,177 s
and 81,156 iterations, with the same signature: a last step of 6.25e-21 s and
the same controller node named (``signoff sim signoff/sibra64.toml pattern
--corner sf``, the working tree of the table). The cause lies in a step across
a fast edge, and the rebuilt path still has such edges in every cycle, so every
SIBRA-64 bench runs with ``trtol=3`` again, as the first cut did, and the table
above is at trtol 3.

A time step too small after a long idle step
--------------------------------------------

With the row decoder sized for the least charge (doc/notes/sibra64-power.rst),
the pattern at typ stopped at 330.2 ns, on the address edge of an access to
row 62 after row 1 with every row address bit moving, with a last step of
6.25e-21 s (``signoff sim signoff/sibra64.toml pattern --corner typ`` on a copy
of the working tree, schematic periphery and reduced array, 1,051 s of CPU). By then it had taken 40,572 iterations
for 4,901 time points, twice the iterations a point of a run that goes through.
The decks then let the step grow to 5 ns between the edges. A hand run of the
same deck to 345 ns failed at the same time, and the same deck with a largest
step of 1 ns ran through in 21,104 iterations and 5,209 time points. The decks
of SIBRA-64 now keep the step at 1 ns or less, which adds a few percent of time
points and takes away the long steps into an edge, the cause found for the first
cut's failure above.

Accuracy of the tolerance
-------------------------

The tolerance moves the self-timed edges a little. The pattern deck's first
130 ns at typ (one read and four writes, with the decoder's second set of sizes
of doc/notes/sibra64-wordline-per-word.rst) was run by hand twice, at the
default tolerance (180 s, 5,874 iterations) and with ``reltol=1e-4`` (377 s,
12,596 iterations):

=====================  ==========  ============  ======================
figure                 default     reltol 1e-4   change at 1e-4
=====================  ==========  ============  ======================
wordline after SAE     127 ps      140 ps        +13 ps
split at SAE           181.6 mV    171.3 mV      -10.3 mV
write margin           600-613 ps  550-555 ps    -45 to -63 ps
WLEN after address     108-461 ps  90-440 ps     -12 to -21 ps
=====================  ==========  ============  ======================

Each figure moves against the design at the tighter tolerance. The benches run
at trtol 3, between the two, and the change in the table gives the size
of the solver's share of each figure at typ. The worst wlen_after_address of the
pattern runs, 68.3 ps at fast, lies 18.3 ps over its row, inside the 12 to
21 ps that the figure moved between the default tolerance and reltol 1e-4. How
much of that change remains between trtol 3 and reltol 1e-4 was not run, so
that row has the thinnest margin of the macro's own rows.

CI
--

CI runs the three configurations side by side on 8 cores. SIBRA alone took 41 to 55
minutes. The clean-clone CI run of 4f9dde1, with the first cut of SIBRA-64, took
72 minutes (4321 s), its SIBRA-64 pattern runs 2020 to 2354 s of CPU each beside
sibra's. The pattern runs of the wordline per word take 1,740 to 2,092 s each
at trtol 3, six runs sharing 8 cores (the table), against 1,781 to 2,058 s for
the first cut's. The clean-clone CI run of 2618e77, the commit of the table,
took 70 minutes (4186 s, rc 0, SIGNOFF PASS for sibra and sibra_array, sibra64
open on its pending rows alone), with the same SIBRA-64 figures and iterations
as that run's table and 1,910 to 2,260 s of CPU for each SIBRA-64 pattern run
and 748 s for the power run. The clean-clone CI run of c36adf8, the commit of
the table above, took 105 minutes (6305 s, rc 0, the same verdicts), with
sibra's pattern runs at 2,692 to 3,201 s of CPU against 1,764 to 2,342 s before,
so the machine was slower. Once sibra's pattern runs neared their 90-minute
limit, the pattern runs of both macros were given a higher scheduling priority
by hand (renice), which moved their wall time and no figure. The item ci-time
in signoff/pending keeps the CI time. With the access, read_mc, wake, leak and model benches still to come, the
pattern deck must get cheaper before they are added.
