Crossings of the specification's ranges
=======================================

The five sign-off corners pair each process with one supply, temperature and
passive corner. The specification's ranges allow other pairings, so each
block's shortest bench was run once more at the crossings that could break
it. ``make crossings`` runs them through ``signoff sim benches/crossings.toml``
outside CI and leaves one log a bench and corner in build/crossings/.

========================  =======  =======  ======  ==================
corner                    process  supply   temp    resistors, MIM
========================  =======  =======  ======  ==================
slow (sign-off corner)    ss       1.08 V   -40 C   high, low
ff_hot_low                ff       1.08 V   85 C    low, low
ss_high_passives          ss       1.08 V   -40 C   high, high
========================  =======  =======  ======  ==================

Slow and cold is the sign-off corner slow, at which CI runs every bench.
Fast and hot at low supply (ff_hot_low) is the leakiest state of the array
with the least drive in the periphery. The passives against the transistors
are slow transistors with high resistor and MIM values (ss_high_passives),
and fast transistors with the low ones (ff_hot_low again, and the sign-off
corner fast at 1.32 V).

Results
-------

The run was ``make crossings`` on the schematic netlists (bit cell, array,
periphery and the controller's kit cells), before the bit cell and array were
drawn. The critical-charge and hold-margin benches run both -40 C and 85 C at
each corner, whatever its temperature.

===================  ==================  =======================  ==========================
bench                figure              ff_hot_low               ss_high_passives
===================  ==================  =======================  ==========================
qcrit_active         qcrit_min_fC        16.91 (85 C)             18.4 (85 C)
qcrit_retention      qcrit_min_fC        11.81 (85 C)             12.84 (-40 C)
qcrit_retention      gain                3.381 (-40 C)            4.451 (-40 C)
snm                  hold_snm_mV, 50     290.7 (85 C)             318.9 (85 C)
header               overlap, float      0 ns, 0.23 ns            0 ns, 0.35 ns
header               settle, IR drop     1.24 ns, 7.9 mV          1.95 ns, 7.4 mV
read_mc              errors, 30          0                        0
read_mc              smallest split      143.5 mV                 130.4 mV
wake                 t_wake_ns, errors   41.36, 0                 42.24, 0
access               t_access_ns         1.356                    2.160
leak                 i_array_nA          253.45                   0.032
===================  ==================  =======================  ==========================

Every row holds at both crossings except the retention leakage at ff_hot_low,
which is the same 253.45 nA as at the sign-off corner fast (the leak bench of
that run held VDDA on an ideal 0.8 V source, so the supply did not enter it).
The stretch goal of 250 nA belongs to the fast corner, and the 50 nA limit to
typ, so the miss at ff_hot_low is listed here and is not a row. The smallest
read split at the crossings, 130.4 mV at ss_high_passives, stays above the 122
mV of the sign-off corner sf.

CPU a run was 5 to 15 s for the cell benches, 16 s for the header, 10 to 20 s
a read_mc sample, 87 to 94 s for wake and 215 to 243 s for access.
