Header operating point at ss, -40 C
===================================

The header bench with the full array on VDDA did not reach an operating point
at the slow corner: gmin stepping ran for more than ten minutes from a zero
guess, while the typical corner converged.

The header benches and the macro benches give ``.nodeset`` values for VDDA and
the two header gates, the active state, and converge at every corner.
