Array current read through its own ground pin
=============================================

The leakage bench counts every current into the array, so it reads the array's
ground current. A 0 V source from VSS to the array's ground inside
``sibra_macro`` did that, but the transient from initial conditions then made
no progress: the first 12 ns of the leakage deck had not finished after 300 s
of CPU at typ, against 19 s without the source (schematic, ngspice run by hand
on the deck that ``signoff sim`` writes).

The array now has its own ground pin on the macro, VSSA, and every macro
bench ties it to ground through its own source (``vssa VSSA 0 0``). The
leakage bench reads that source's current, and the first 12 ns took 19 s
again. Tie VSSA to VSS wherever the macro is placed.
