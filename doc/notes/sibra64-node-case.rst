Precharge held on by a node name
================================

The first transient of the SIBRA-64 core read wrong words and wrote no cell:
PRE_N never rose above 40 mV, so the precharge devices stayed on through every
access and fought the cells and the write driver. In the WLEN cell the inverter
after the precharge NOR drove an inner node named ``pre_n``, and the port that
the precharge devices take is ``PRE_N``. ngspice ignores case in node names, so
the two were one node, driven by the inverter and by the final driver at once.
An earlier netlist of the same cell had failed to load for the same reason:
devices ``MNWd`` of the WLEN NAND and ``MNWD`` of its driver.

The inner nodes are now ``pre_1`` and ``pre_2``, and the driver and NAND have
their own tags. scripts/type_cells64.py refuses to write a cell in which two
device names, or an inner node and a port, differ only in case.
