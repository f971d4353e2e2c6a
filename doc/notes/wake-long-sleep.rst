Wake from a long sleep
======================

The wake bench enters retention with a write of opposite data at the entry edge, stops the
clock for 1 s, then lets SLEEP fall one period before edge 0 and reads the critical word at
edge 2. A sleep that long lets the floating bitlines reach their settled level at every
corner (the leak bench prints their drift, under 1 mV over the last 100 ms), so the wake
starts from the same state as a real one and no bitline or data-line level is preloaded.
With the clock stopped nothing switches, and a 2 ms largest step keeps the retention part
to a few hundred time points.

The first run of this bench at slow gave 8 read errors and a wake time of 0 ns, although
the waveform was correct: WLEN rose 1 ns after edge 2 and Q0 was valid 2 to 3 ns later. A
``meas`` result and ``$&`` keep only six or seven digits, too few for an absolute time 100 ms
into the run. The bench now measures every time as a trigger and target pair from the
clock edge before it, and the read checks give their strobe times typed out in full.

=======  =========  ======  ======  ==========================
corner   t_wake     errors  cpu_s   first WLEN
=======  =========  ======  ======  ==========================
slow     42.30 ns   0       116.1   edge 2
typ      41.37 ns   0       104.6   edge 2
fast     40.96 ns   0       96.7    edge 2
=======  =========  ======  ======  ==========================

Runs: ``signoff sim signoff/sibra.toml wake`` at each corner, 1 s sleep, periphery schematic
with estimated wire loads, array extracted.
