Netlist measures evaluated a second time
========================================

The access bench measured clock to output with ``.meas`` lines in the netlist
and combined them with ``.meas ... param``. ngspice evaluated these lines once
after the transient of the control block and again at the end of the batch
run, where every parameter measure failed, so the run was voided although the
read was correct (1.71 ns at typ, schematic). The results of netlist measures were also
not reachable as vectors in the control block.

Every measure of the macro benches is now a ``meas`` command in the control
block. Each one starts from a sentinel value, and a measure that finds nothing
is counted in ``fails`` and as an error.
