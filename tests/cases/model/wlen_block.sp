* Clock-to-WLEN block with known waveforms
* CLK crosses 50% at 4.0 ns and WLEN at 4.45 ns, with a full edge of 0.15 ns (0.12 ns from 10 to
* 90%), while EN is high.
vdd VDD 0 1.2
vclk CLK 0 pwl(0 0 3.95n 0 4.05n 1.2)
vwlen WLEN 0 pwl(0 0 4.375n 0 4.525n 1.2)
ven EN 0 1.2
