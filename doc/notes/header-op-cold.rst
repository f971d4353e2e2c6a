Header operating point at ss, -40 C
===================================

The header bench with the full array on VDDA did not reach an operating point
at the slow corner: gmin stepping ran for more than ten minutes from a zero
guess, while the typical corner converged.

The header bench gives ``.nodeset`` values for VDDA and the two header gates,
the active state, and converges at every corner. The macro benches (access,
wake, pattern, power) take no operating point: their transient starts from
initial conditions (``uic``) on VDDA, the two header gates and every storage
node (doc/notes/bench-cpu.rst).
