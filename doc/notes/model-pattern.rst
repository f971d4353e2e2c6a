SIBRA-64 checkerboard on the model
==================================

SIBRA-64 holds 512 words of 8 bits in 64 rows of 64 cells. Bit k of word w sits
in row w / 8 and column 8k + w mod 8, so the eight words of a row share every
group of eight columns and the 8:1 column mux picks one column of each group.
The checkerboard puts (r + c) mod 2 in the cell of row r and column c, which
makes the words of a row alternate between 0x00 and 0xFF.

Running the pattern
-------------------

You run the pattern with::

    make model-pattern

This compiles model/pattern_tb.sv in Icarus with the SIBRA-64 controller RTL
(rtl/sibra64_ctrl.sv around rtl/sibra_ctrl.sv) and the real-number model of the
core, sized 64 x 64 with an 8:1 mux. The model takes the parameters of the logic
bench (benches/ctrl_tb_parameters.svh), which are the typ figures of the 16 x 16
array. The bench checks addresses and data, not timing, so these parameters serve
here too. The log is written to build/model-pattern/pattern_tb.log.

After reset the bench writes all 512 words with the checkerboard and compares
every cell of the model's array with the pattern, then reads all 512 words and
compares Q bit by bit. The same is then done with the inverse checkerboard. The
target fails unless the log ends with ``errors = 0``. That figure is the sum of
the wrong bits read, the cells off the pattern, the errors that the core itself
reports (for example a column select that is not one-hot) and a count of 1 if
the core took a different number of accesses than were requested.

Note that this is the model, not the transistor netlist. It shows that the
controller's row address and one-hot column select reach the right cell of the
64 x 64 array for every word. It says nothing about read margins or access time,
which the macro benches measure.

Result
------

The run at commit 957e333 took 0.2 s of CPU:

================  =======
line              value
================  =======
accesses          2048
read_errors       0
cell_errors       0
core_errors       0
errors            0
================  =======

With the column select of the controller decoded from the inverted address
bits, the same bench reports 8,192 cells off the pattern, so a wrong column
mapping is caught even when the reads agree with the writes.
