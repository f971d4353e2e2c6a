* Bitline block with known waveforms
* From 1.505 ns, the middle of the test current's 10 ps ramp, the data-line split grows by
* 0.5 V/ns and the unselected bitline falls by 0.8 V/ns from 1.238 V, where precharge release
* leaves it. With the bench's 20 uA these are 40 fF and 25 fF.
vdd VDD 0 1.2
.subckt standin
vdl DL 0 pwl(0 1.2 1.505n 1.2 2.505n 0.7)
vdlb DLB 0 1.2
.ends
xslice standin
vbl BL14 0 pwl(0 1.238 1.505n 1.238 2.505n 0.438)
