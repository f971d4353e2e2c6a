Array balanced at mid-rail after the operating point
====================================================

The first access bench (schematic macro) stopped with "timestep too small" near 9 ns, naming the
node COL0, while nothing switched. The operating point had put all 256 cells at
q = qb = 0.50 V, a solution that the solver finds for a symmetric latch with no
initial state. When the cells left it together, the step collapsed.

Every macro bench now sets the array state with ``.ic`` before the transient
(checkerboard or its inverse, typed out by scripts/type_benches.py), and the
access bench runs through.
