* Sense block with known waveforms
* WLEN crosses 50% at 6.05 and 11.05 ns and SAE 0.5 ns later. The latch (hold_n) follows SAE by
* 0.3 ns when Q rises and by 0.2 ns when Q falls, and Q follows the latch by 0.06 ns (rising) and
* 0.08 ns (falling). hold_n and Q first move the other way at 5.6 ns, after the measures of the
* first read start, so a measure on the wrong edge finds that move.
vdd VDD 0 1.2
vwlen WLEN 0 pwl(0 0 6n 0 6.1n 1.2 8.5n 1.2 8.6n 0 11n 0 11.1n 1.2 13.5n 1.2 13.6n 0)
vsae SAE 0 pwl(0 0 6.5n 0 6.6n 1.2 8.5n 1.2 8.6n 0 11.5n 0 11.6n 1.2 13.5n 1.2 13.6n 0)
vq Q7 0 pwl(0 1.2 5.6n 1.2 5.65n 0 6.86n 0 6.96n 1.2 11.78n 1.2 11.88n 0)
.subckt standin
vhold hold_n 0 pwl(0 0 5.6n 0 5.65n 1.2 6.8n 1.2 6.9n 0 11.7n 0 11.8n 1.2)
.ends
xsa7 standin
