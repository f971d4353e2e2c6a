SIBRA-64 bench CPU
==================

Each SIBRA-64 macro bench is one ngspice run of the whole macro on the reduced
array. The power bench holds 4,408 PSP devices (1,236 in the routed
controller, 768 in the reduced array, 596 in the row decoder, 422 in the local
wordlines, 139 in each bit slice, 100 in the WLEN cell, 56 in the SAE timing,
12 in each precharge driver and 22 in the header). The pattern bench also runs
the row decoder's 59 quiet rows as loads on the predecode lines and drops the
select loads of their local gates (doc/notes/sibra64-reduced-array.rst), which
leaves 3,842. Loading the devices costs most of each iteration, so a bench
costs its iterations times its devices. Every SIBRA-64 bench runs at ngspice's
default tolerances with ``method=gear`` (signoff/sibra64.toml), a largest step
of 1 ns and ngspice's own sparse solver.

The table gives one run at each corner, one ngspice thread a run, from
``bash .ci/run`` on a clean clone of commit 5243946 (schematic periphery,
routed controller, reduced array from the extracted bit cell), in which the
runs of both macros shared 8 cores. Iterations a cycle divide the iterations by
the simulated time in 20 ns clock cycles.

==========  ========  =====  ==========  ===========  ==============  =========================
bench       corner    cpu_s  iterations  time points  iterations a    content
                                                      cycle
==========  ========  =====  ==========  ===========  ==============  =========================
pattern     typ       2686   52,600      11,355       1,006           1,046 ns, 49 accesses
pattern     slow      2809   57,001      11,439       1,090
pattern     fast      2410   48,563      10,940       929
pattern     sf        2595   54,305      11,194       1,038
pattern     fs        2693   54,985      11,483       1,051
power       typ       1146   20,157      4,374        1,031           391 ns, 18 accesses
ctrl_tb     none      0.4                                             Icarus, RTL around the model
ctrl_reset  none      0.2                                             Icarus, RTL and gate netlist
flow        none      62                                              OpenROAD, slow and fast timing
==========  ========  =====  ==========  ===========  ==============  =========================

In the CI run of c36adf8, with the whole decoder and ``trtol=3``, the same
pattern runs took 60,515 to 73,079 iterations and 3,091 to 3,686 s, and the
power run 25,198 iterations and 1,316 s. The default truncation tolerance takes
20 to 22% fewer iterations. The quiet rows as loads leave the iterations as
they are and shorten each one: on the first 60 ns of the pattern at typ, two
hand runs side by side on the same load, at the default tolerance on the
netlists of the CI run of c36adf8, took the same 2,635 iterations, and
ngspice's ``rusage`` gave 123 s of transient analysis with the reduced decoder
against 157 s with the whole one. The CPU of an
iteration also grows with the load on the machine, which differs from run to
run. The figures for ctrl_tb, ctrl_reset and flow come from the runs on
bc0137d, and the controller has not changed since. For ctrl_tb and ctrl_reset
the figure is the user and system time of the whole command under
``/usr/bin/time``, and for flow the CPU of ``bash flow/run_flow.sh
sibra64_ctrl``. The decks print their iterations and time points with
``rusage``, and sibra/macro64.py passes them on as ``iterations`` and
``timepoints``.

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
SIBRA-64 bench then ran with ``trtol=3`` again, as the first cut did. With the
largest step of 1 ns of the next section, the default tolerance ran through at
all five corners in the CI run of 5243946 (the table above), and so did
``signoff sim signoff/sibra64.toml pattern --corner sf`` with the whole
decoder, on a copy of the working tree (54,185 iterations).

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
at the default tolerance, so the change in the table gives the size of the
solver's share of each figure at typ. The worst wlen_after_address of the
pattern runs, 65.2 ps at fast, lies 15.2 ps over its row, inside the 12 to
21 ps that the figure moved between the default tolerance and reltol 1e-4, so
that row has the thinnest margin of the macro's own rows. At ``trtol=3`` the
same row gave 63.9 ps at fast (CI run of c36adf8).

CI
--

CI runs the three configurations side by side on 8 cores, each with signoff's
own parallel runs, so the ten pattern runs share the cores with every other
bench of both macros. The wall time of CI therefore follows the CPU of all its
runs over 8 cores, and a pattern run takes up to twice its CPU in wall time.
The clean-clone CI runs so far:

=======  ============  ========  ======================  ======================
commit   wall time     exit      SIBRA-64 pattern, CPU   sibra pattern, CPU
                                 of one run              of one run
=======  ============  ========  ======================  ======================
4f9dde1  72 min        0         2,020 to 2,354 s        not recorded
2618e77  70 min        0         1,910 to 2,260 s        not recorded
c36adf8  105 min       0         3,091 to 3,686 s        2,692 to 3,201 s
e983a62  113 min       2         not read                not read
5243946  112 min       0         2,410 to 2,809 s        2,967 to 3,605 s
04eeecc  114 min       0         2,811 to 3,247 s        3,205 to 3,916 s
=======  ============  ========  ======================  ======================

The run of c36adf8 was on a machine where an iteration took 1.7 times the CPU
of the runs of 2618e77. In that run sibra's pattern runs neared their limit of
90 minutes of wall time, and the pattern runs of both macros were given a
higher scheduling priority by hand (renice), which moved their wall time and no
figure. The run of e983a62 (the same benches as c36adf8) is the CI run of
record; its printed output ends with ``make signoff`` failing after 6806 s, and
the part of it that was read does not name the check that failed. Without the
priority raised by hand, sibra's pattern runs would have passed their 90-minute
limit in the run of c36adf8, which is the likely cause.

In the run of 5243946 the SIBRA-64 pattern took 20 to 22% fewer iterations than
in that of c36adf8 (the table at the top), and its runs ended 72 to 82 minutes
into the sign-off. sibra's pattern runs ended 85 to 96 minutes into it, so their
limit is now 110 minutes, as SIBRA-64's is. Two pattern runs of the working
tree at the default tolerance (sf, and fast until it was stopped) shared the
cores with that run for most of its first hour. The runs of both configurations
took about 43,000 s of CPU in all, as their logs print it: sibra's pattern
16,629 s, SIBRA-64's pattern 13,190 s and power 1,146 s, sibra's read_mc
3,794 s and access 3,769 s, and every other bench under 1,000 s. Two access runs at their corner's supply
started only when sibra's pattern runs were ending and ran 10 minutes alone,
and the planted faults 5 minutes after them. The run of 04eeecc, which adds
documents, make targets and their flags of sibra/reduced.py alone, ran with
nothing beside it and took
114 minutes, with the same iterations and figures and 8 to 17% more CPU a
SIBRA-64 pattern run, so the machine was slower again. sibra's pattern runs
ended 88 to 100 minutes into its sign-off, the last 10 minutes before their limit. Both runs are over the 90 minutes that CI
must stay under, so the item ci-time in signoff/pending keeps them. With
the access, read_mc, wake, leak and model benches of SIBRA-64 still to come,
sibra's pattern, read_mc and access benches must get cheaper before they are
added.
