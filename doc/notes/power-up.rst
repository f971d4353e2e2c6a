VRET before VDD at power-up
===========================

The supply order of the README asks you to bring up VDD first, with RST_N low, and VRET after it. This note
records what the schematic macro does when the order is broken and VRET arrives first.

Bench
-----

``make power-up CORNER=typ`` runs benches/power_up.sp on the whole macro (spice/sibra_macro.sp
and its includes, the cells netlisted from their schematics) through ``python3 -m sibra.power_up``.
VRET ramps from 0 to 0.8 V between 10 and 110 ns and stays alone until 400 ns. The VDD regulator
is off until 400 ns and then ramps to the corner's VDD by 500 ns. It is modelled as a source that
can only deliver current, with 10 Mohm to ground, so a rail that VRET back-powers is not held at
0 V by the bench. Every input is held low, RST_N included. The cells start from a checkerboard of
50 mV imbalances (typed out by scripts/type_power_up.py into build/benches/power_up_cells.sp),
so that none starts exactly balanced.

The script reports the current drawn from VRET and calls the run sane when every cell holds at
least half of VDDA between q and qb at 380 ns (VRET alone) and at 690 ns (both rails), VDDA
never rises 50 mV above the higher rail, and VDDA ends within 1% of VDD. It exits non-zero
otherwise.

Results
-------

Schematic netlist, one run at each corner. "Settled" is the mean over 330 to 380 ns, while VRET
is alone; the forward bias is VRET minus VDD, which is the source-to-well voltage of the
retention header's PMOS.

==============================================  =======  =======  =======
Figure                                          typ      fast     slow
==============================================  =======  =======  =======
Peak current from VRET, VRET alone (uA)         40.8     78.0     12.8
Settled current from VRET, VRET alone (uA)      0.010    1.49     2.76
Peak current from VRET at VDD turn-on (uA)      0.013    1.37     2.60
Current from VRET, both rails up (uA)           0.000    -0.008   0.000
VDD back-powered at 300 ns (V)                  0.642    0.578    0.088
VDD back-powered at 380 ns (V)                  0.634    0.586    0.098
VDDA at 380 ns (V)                              0.634    0.586    0.527
Largest forward bias before 400 ns (V)          0.700    0.517    0.770
Smallest cell split at 380 ns (mV)              634      586      313
Smallest cell split at 690 ns (mV)              1200     1320     1080
ngspice and script CPU time (s)                 45       53       48
==============================================  =======  =======  =======

Every corner was judged sane: all 256 cells resolved with VRET alone and again with both rails,
and VDDA ended at VDD. The peak while VRET alone ramps is the charge of the VDD domain and the
array through both headers, whose gates sit near 0 V until the back-powered VDD lifts them.

Note that the back-powered VDD has not settled by 380 ns. At typ it is still falling by about
0.1 mV/ns, at fast and slow it is still rising, so its final level depends on what loads the off
VDD rail in the system, which the 10 Mohm of the bench only stands for. At slow, VRET keeps
delivering 2.8 uA while VDD stays near 0.1 V; the path of that current has not been traced.
The forward bias of up to 0.77 V on the retention header's p+ source against its n-well is the
emitter of the latch-up path named in the design review. The bench shows the bias, not whether a
parasitic thyristor fires, because the models hold no such structure.

The sf and fs corners were not run.

After both column gates were turned off in retention and the precharge chain was lengthened
to 14 stages, ``make power-up CORNER=typ`` (schematic) gave a peak of 40.8 uA and a settled
0.008 uA from VRET, VDD back-powered to 0.640 V at 380 ns, and every cell held (smallest
split 640 mV with VRET alone, 1200 mV with both rails), in 48 s of CPU.
