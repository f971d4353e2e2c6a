SIBRA-64 bench CPU
==================

Each SIBRA-64 macro bench is one ngspice run of the whole macro on the reduced
array: 4,700 PSP devices (1,558 in the array, 1,236 in the routed controller,
604 in the row decoder, 139 in each bit slice, 168 in the timing cells and 22 in
the header) and 16,618 equations. Loading the devices costs about 32 ms an
iteration, so a bench costs its iterations. The table gives one run at each
corner, one ngspice thread a run, from ``signoff run signoff/sibra64.toml`` on
commit bc0137d (schematic periphery, routed controller, reduced array from the
extracted bit cell), which ran the five pattern corners and the power bench side
by side on 8 cores and took 34 minutes.

==========  ========  =====  ==========  ===========  =============================
bench       corner    cpu_s  iterations  time points  content
==========  ========  =====  ==========  ===========  =============================
pattern     typ       1921   59,903      14,169       50 cycles, 48 accesses
pattern     slow      2058   65,396      14,783
pattern     fast      1781   55,225      13,368
pattern     sf        1962   61,655      14,054
pattern     fs        1979   62,260      14,441
power       typ       718    21,960      5,212        18 cycles, 16 accesses
ctrl_tb     none      0.4                             Icarus, RTL around the model
ctrl_reset  none      0.2                             Icarus, RTL and gates
flow        none      62                              OpenROAD, slow and fast timing
==========  ========  =====  ==========  ===========  =============================

The pattern costs about 1,200 iterations a cycle (59,903 over 50 cycles at
typ), four times the 290 to 350 that the plan assumed. Which edges of the cycle
set its time points has not been measured yet, and that is where a cheaper
deck would start. For ctrl_tb and
ctrl_reset the figure is the user and system time of the whole command under
``/usr/bin/time``, and for flow the CPU of ``bash flow/run_flow.sh
sibra64_ctrl`` from its run in build/flow-sibra64. The decks print their
iterations and time points with ``rusage``, and sibra/macro64.py passes them on
as ``iterations`` and ``timepoints``.

Solver settings
---------------

SIBRA runs KLU, which cut its factorisation time. SIBRA-64 runs ngspice's own
sparse solver. The runs below are of the pattern deck at typ as signoff wrote it
from the working tree that became bc0137d (the same schematic netlists), cut
short and run by hand in ngspice. On
its first 50 ns KLU took 8,013
Newton iterations and 230 s against 1,804 and 70 s with the sparse solver, for
the same 16,618 equations (``rusage all``).

With the default truncation tolerance (trtol 7) the pattern deck stopped 1.98 ns
after the edge of its second write (72 ns with KLU, 92 ns with the sparse
solver) with a time step too small. The failing step was on the falling WLEN,
whose three delay chains start together. A largest step of 1 ns or 0.2 ns, a
shunt of 1e12 ohm on every node and gmin of 1e-11 all stopped at the same point;
reltol 1e-4 and trtol 3 both ran through it. trtol 3 took 382 s for the first
200 ns, about the rate of the default run before it stopped, so
signoff/sibra64.toml sets ``method=gear trtol=3`` for every SIBRA-64 bench.

CI
--

CI runs the three configurations side by side. SIBRA alone took 41 to 55
minutes on 8 cores. SIBRA-64 adds five pattern runs of 30 to 34 minutes each,
the power run of 12 minutes and its logic benches, about 175 minutes of CPU;
its own signoff run took 34 minutes on 8 cores. In the CI run of e565ea7 the
three configurations ran side by side, ten pattern runs on 8 cores, and three of
SIBRA-64's pattern runs had not finished after the 60 minutes of wall time that
the bench then allowed, at 31 to 33 minutes of CPU each. The bench now allows
110 minutes of wall time, and sibra/macro64.py stops a run by its CPU time
(``--cpu-minutes``, 60 for the pattern), which does not grow when the cores are
shared. The clean-clone CI run of 4f9dde1 then passed in 72 minutes (4321 s),
with the same figures and iterations as above and 2020 to 2354 s of CPU for
each pattern run, more than alone because the ten pattern runs shared the cores. With the access, read_mc, wake, leak and model benches still to come,
the pattern deck must get cheaper before they are added. The item ci-time in
signoff/pending keeps the CI time.
