Planted faults
==============

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project.
The copy is built again and must fail the named check, while the product passes it. The
first lines of every patch say that it is a deliberate test bug. signoff reruns a fault's row
at every corner of that row, so each fault is aimed at a row of one short run a corner, never
at the mismatch samples of read_mc or at the pattern bench.

===================  ===================================  ==============================  ===================
patch                slip                                 caught by                       configuration
===================  ===================================  ==============================  ===================
sae_in_write         the read gate of the SAE chain       column_errors (column)          signoff/sibra.toml
                     takes ISO in place of WE, so SAE
                     fires in writes
sae_chain_short      the SAE chain is typed out with 6    column_split (column)           signoff/sibra.toml
                     stages in place of 10
slice_data_swap      slices 0 and 1 take each other's     power_errors (power)            signoff/sibra.toml
                     write data (DW1 and DW0) in
                     spice/sibra_macro.sp
mim_plate_open       the q MIM's top plate is cut off     lvs                             signoff/sibra_array.toml
                     the VSS band in every tile
ready_early          the sequencer goes from retain to    logic_bench (ctrl_tb)           signoff/sibra.toml
                     active at edge 0
===================  ===================================  ==============================  ===================

The column bench
----------------

The column bench runs the deck of read_mc, benches/read_mc.sp, without mismatch: one run of
11 to 18 s of CPU a corner at 1.08 V, against 30 samples of 9 to 14 s for read_mc. Its rows
column_errors (0 bits) and column_split (at least 100 mV) are judged at all five corners. The
product passes both (``signoff sim signoff/sibra.toml column --corner C``, schematic column
slice with the extracted bit cells and the wire loads of the drawn tile):

=======  ======  ===========
corner   errors  split
=======  ======  ===========
typ      0       191.7 mV
slow     0       182.3 mV
fast     0       197.4 mV
sf       0       179.9 mV
fs       0       213.4 mV
=======  ======  ===========

The SAE faults on the column bench
----------------------------------

Each SAE patch was applied with ``patch -p1`` to a scratch copy of the project, which was built
as signoff builds the fault (``make cells``, and ``python3 scripts/type_colcells.py cells``
before it for the short chain), and run with ``signoff sim signoff/sibra.toml column --corner
typ,slow,fast,sf,fs``. Neither run crashed.

With sae_in_write, column_errors read 4 bits at every corner: SAE rose in each of the three
write cycles, and Q followed the 0 written in the fifth cycle. The split stayed at 179.9 to
214.5 mV, as in the product.

With sae_chain_short, column_split read 63.7 mV at typ, 55.5 mV at slow, 79.0 mV at fast,
65.0 mV at sf and 67.1 mV at fs, all under 100 mV, while every read was still correct
(column_errors 0). A chain only two stages short (8 stages) still gave 119.0 mV at slow and
122.4 mV at sf on the nominal read_mc sample, which the row passes, so the planted slip takes
four stages out.

The fault also moves the model. ``signoff sim signoff/sibra.toml model --corner typ`` on the
patched copy gave a SAE delay of 0.409 ns against 0.521 ns on the product, and a model read
access of 1.265 ns against 1.378 ns, since the SAE path sets the sense time at typ. The
transistor access deck moved with it (1.289 against 1.367 ns), so model_access alone would not
catch the slip.

The slice swap
--------------

Bit k is stored on columns 2k and 2k+1 and read out on Qk. With the write data of slices 0
and 1 exchanged, every word is stored with bits 0 and 1 exchanged and read back so. The
pattern, access and wake benches read only words of 0x00 and 0xFF, which hide the slip. The
power bench reads words of distinct bits (0xA5 and 0x5A), and its power figure hardly moves,
so the row power_errors judges the wrong bits that it counts.

On a scratch copy with tests/faults/slice_data_swap.patch applied, built with ``make all``,
``signoff sim signoff/sibra.toml power --corner typ`` (periphery schematic, extracted array)
gave power_errors = 8 bits (bits 0 and 1 of each of the four reads), while the power row
was met at 161.3 uW. The run took 232 s of CPU. The product reads 0 wrong bits in the same
bench at 161.3 uW.
