Floating data lines in a long sleep
===================================

In retention the controller holds both column selects low, so both column gates are off and
the data lines DL and DLB of each bit slice are left to float. In the first leak bench the
sleep lasted 100 ns, far too short for them to move. A sleep of 100 ms, run by hand from the
deck that ``signoff sim signoff/sibra.toml leak --corner slow`` writes (schematic periphery,
extracted array), showed one data line drifting from VDD to about 0.6 V. The pass PMOS of the
sense amplifier puts the data lines on the gates of its sense inverters, so the drift opened
them, and the current drawn from VDD rose from 0.68 nA to 120 nA after 10 to 30 ms.

Each write driver and mux now has a keeper on each data line: a PMOS of 0.30 um from VDD,
gated by a NAND of the two active-low column selects, which turns on only while both
column gates are off. It holds the data lines at VDD in retention and between accesses, and
is off whenever a column is selected, so it never fights the write driver or the read.

The same hand-run 100 ms sleep at slow then gave DL at 1.08 V, 0.714 nA from VDD, 0.032 nA
from VRET and 0.0247 nA into the array, with the bitlines at 0.734 to 0.735 V and still
falling by 8 mV over the last 10 ms, and no cell off its preload.
