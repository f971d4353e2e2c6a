# SIBRA datasheet

SIBRA is a 256-bit single-port SRAM macro, 32 words of 8 bits, for IHP SG13G2. It is built
for a rad-tolerant microcontroller that sleeps most of its orbit. While the controller
sleeps, the array drops to a 0.8 V retention rail (VRET) and the periphery stays on VDD. Each
storage node carries a cap_cmim capacitor to ground, stacked over the cell on Metal5 and
TopMetal1, so the critical charge in retention stays well above that of the same cell
without the capacitors. The macro wakes to full speed within three clock cycles.

| feature | value |
|---|---|
| organisation | 32 words x 8 bits, 16 x 16 array, 2:1 column mux |
| supplies | VDD 1.08 to 1.32 V, VRET 0.8 V in retention |
| temperature | -40 to 85 C |
| clock | 50 MHz nominal, inputs taken at the rising edge |
| read access | 2.55 ns worst at 1.08 V (slow), 1.6 ns at 1.2 V typ |
| wake | 42.7 ns worst from the edge that samples SLEEP low to valid data |
| retention current | 2.4 nA into the array, 28.4 nA from VDD and 0.5 nA from VRET at typ |
| active power | 162 uW at typ, 50 MHz, alternating reads and writes |
| critical charge | 15.8 fC worst in retention, 22.3 fC worst active with the wordline low, in the array's neighbourhood |
| area | tile 54.5 um2, array 13,893 um2 (drawn) |

The figures come from the CI run of commit d740516 that the Characteristics section names,
the access at 1.2 V from its model bench, which runs the same transistor access deck.

## Block diagram

```
            A[4:1]                          CLK CS WE A[0] D[7:0] SLEEP RST_N
              |                                          |
   +----------v-----------+     +------------------------v----------------------+
   | row decoder, WLEN    |<----| sibra_ctrl (SystemVerilog, kit standard cells) |
   | NAND + INV WL driver |A, EN| input flip-flops, access enable, sequencer     |
   +----------+-----------+     +--+--------+---------+---------+--------+-------+
              | WL[15:0]           | PRE_N  | COL[1:0]| D WE    | ISO    | RET
   +----------v----------------------------------------+         |        |
   | 16 x 16 bit cells, 2 cap_cmim each, rail VDDA     |<--------|--------+ header pair with
   +--------------------+------------------------------+         |          non-overlap drivers
                        | BL[15:0] BLB[15:0]                      |          VDD / VRET -> VDDA
   +--------------------v------------------------------+          |
   | precharge and equalize (PMOS, VDD)                |          |
   | 2:1 column mux + write drivers, 8 bit slices      |          |
   | latch sense amplifier + inverter-chain SAE, output latch <---+
   +--------------------+------------------------------+
                        v Q[7:0]                                  READY
```

The array rail VDDA is switched between VDD and VRET by a pair of PMOS headers. Each header
driver turns its switch on only after it senses the other gate high, so the two are never on
together and VDDA floats for well under a nanosecond whatever the clock does.

## Ports

| port | direction | description |
|---|---|---|
| CLK | input | clock; inputs are taken at its rising edge |
| RST_N | input | asynchronous reset of the controller, active low |
| CS | input | access in this cycle |
| WE | input | write when high, read when low |
| A[4:0] | input | word address: A[4:1] selects the row, A[0] the column of each bit pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read; undefined until the first read after power-up |
| SLEEP | input | high requests retention, low requests wake |
| READY | output | high when accesses are accepted |
| VDD, VSS | supply | periphery and controller, 1.08 to 1.32 V |
| VSSA | supply | ground of the array, tied to VSS where the macro is placed |
| VRET | supply | retention rail, 0.8 V |

## Operation

### Read and write

Every input is registered at the rising edge of CLK. Inputs must be stable from 10 ns
before the edge (half the 20 ns period) to 0.2 ns after it, the window in which the
controller is timed by the place-and-route flow. A cycle with CS high and WE low reads the
addressed word. Q changes once, within the read access time after the edge, and then holds
the word until the next read. Writes and idle cycles leave Q alone, since the sense enable
fires in reads only.

```
          edge n              edge n+1            edge n+2
CLK    ___/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\____
CS     ==X‾‾‾ read ‾‾‾X‾‾‾ write ‾‾‾‾X___ idle ______________
WE     ==X____________X‾‾‾‾‾‾‾‾‾‾‾‾‾‾X______________________
A, D   ==X  word a    X word b, data X======================
WL     ____/‾‾‾‾‾‾‾\____/‾‾‾‾‾‾‾‾\_______________________________
Q      =========X word a ============================================
              |<-t_access->|
```

Inside a cycle WLEN rises a replica delay after CLK and falls with CLK, and the selected
wordline follows it. Precharge is released when CLK rises and turned on again only after the
wordline has fallen. In a read the sense amplifiers fire from WLEN through an inverter chain,
which lets the bitline split grow past 100 mV first.

The plot below shows bit 7 of a read of word 31 (row 15, the far column of the last slice)
right after a read of 0x00 from word 30, at typ and 1.2 V. It comes from `make read-plot` on
the build of the CI run of 1e3c240 (the same circuits and benches): the access bench with the
schematic periphery, the routed controller and the extracted array. Counted from CLK at VDD/2
to each signal at VDD/2, as scripts/plot_read.py prints them from the plotted waveforms, WLEN rises
after 0.68 ns, WL15 after 0.98 ns, SAE after 1.21 ns with 227 mV between the data lines, and Q7
after 1.58 ns.

![read of word 31 at typ](plots/read_typ.png)

### Sleep and wake

Raise SLEEP to enter retention. The edge that samples SLEEP high takes no access, even with
CS and WE high, and moves the array to VRET. In retention the wordlines are clamped low,
precharge and both column gates are off, the bitlines float, and keepers hold the data lines
at VDD. CLK may stop in retention, and must run again before SLEEP falls.

The edge that samples SLEEP low (edge 0) puts the array back on VDD. READY is registered
high at edge 1, and the first access is taken at edge 2. An access requested at edge 1 is
ignored.

```
          entry               edge 0     edge 1     edge 2
CLK    ___/‾‾\__ .. stopped .. __/‾‾\_____/‾‾\_____/‾‾\_____
SLEEP  ==/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________
READY  ‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
VDDA   VDD ‾‾‾‾\____ VRET (0.8 V) ____/‾‾‾‾‾‾ VDD ‾‾‾‾‾‾‾‾‾‾‾‾‾‾
access    none                   none      ignored   first
```

RST_N acts like a wake. It clears RET at once through the non-overlapping header drivers,
and READY rises at the first edge after its release. Q is undefined until the first read.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VRET | | 0.8 V | |
| temperature | -40 C | 27 C | 85 C |
| clock frequency | | 50 MHz | |

Bring VDD up first with RST_N low, then VRET. Remove VRET before VDD. If VRET comes first
with the VDD rail left floating, ``make power-up CORNER=typ`` (schematic) shows a peak of
40.8 uA from VRET while the rails charge, VDD back-powered to 0.64 V, and every cell still
resolved once both rails are up (doc/notes/power-up.rst). A VDD rail held low draws current
from VRET through both headers for as long as VRET is alone.

The figures below hold at the five corners of the specification:

| corner | process | VDD | temperature | MIM capacitance | resistors |
|---|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical | typical |
| slow | ss | 1.08 V | -40 C | low (0.9x) | high |
| fast | ff | 1.32 V | 85 C | low (0.9x) | low |
| sf | sf | 1.08 V | -40 C | high (1.1x) | high |
| fs | fs | 1.08 V | -40 C | low (0.9x) | high |

Rows marked at vdd=1.08 run the corner at 1.08 V as well.

## Characteristics

Every figure in this section comes from `signoff run signoff/sibra.toml` in `bash .ci/run`
on a clean clone of commit d740516 (2026-12-25, rc 0, SIGNOFF PASS; the run before it, on
1e3c240 with the same circuits and benches, wrote the same figures). The table below was typed
out of that run's spec/values.csv by `python3 scripts/type_row_table.py` with the two
configurations' limits. It gives the worst figure of each row at each corner, the worst sample
where a row runs mismatch samples, and the margin to the limit. The source column names the
netlists that the bench runs:

- "schematic periphery, routed controller, extracted array" is the whole macro. The periphery
  comes from the xschem schematics, the controller from the OpenROAD flow with the wiring
  capacitance of its SPEF, and the 16 x 16 array from the drawn layout (capacitance only).
- "centre tile of the extracted 3 x 3 block" is the bit cell in the array's neighbourhood: the
  drawn block sibra_nbhd, capacitance only, struck at its centre tile with the eight
  neighbours holding the data worst for the retention gain, the same as the centre's.
- "model" compares the real-number model with the transistor access deck.
- The logic and flow rows have no process corner, and signoff prints them at typ. The flow
  times the routed controller at the slow and fast Liberty corners itself.

A stretch row gates nothing, and leak_retention_hot misses its goal (see open items).

| row | where | figure | limit | margin | source |
|---|---|---|---|---|---|
| pattern_typical | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| pattern | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| pattern | slow | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| pattern | fast | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| pattern | sf | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| pattern | fs | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| read_access | typ vdd=1.08 | 2.013 ns | at most 4 ns | 1.987 ns | schematic periphery, routed controller, extracted array |
| read_access | slow vdd=1.08 | 2.554 ns | at most 4 ns | 1.446 ns | schematic periphery, routed controller, extracted array |
| read_access | fast vdd=1.08 | 1.599 ns | at most 4 ns | 2.401 ns | schematic periphery, routed controller, extracted array |
| read_access | sf vdd=1.08 | 2.007 ns | at most 4 ns | 1.993 ns | schematic periphery, routed controller, extracted array |
| read_access | fs vdd=1.08 | 2.039 ns | at most 4 ns | 1.961 ns | schematic periphery, routed controller, extracted array |
| read_access_stretch (stretch) | typ vdd=1.08 | 2.013 ns | at most 3 ns | 0.9874 ns | schematic periphery, routed controller, extracted array |
| read_access_stretch (stretch) | slow vdd=1.08 | 2.554 ns | at most 3 ns | 0.4456 ns | schematic periphery, routed controller, extracted array |
| read_access_stretch (stretch) | fast vdd=1.08 | 1.599 ns | at most 3 ns | 1.401 ns | schematic periphery, routed controller, extracted array |
| read_access_stretch (stretch) | sf vdd=1.08 | 2.007 ns | at most 3 ns | 0.9927 ns | schematic periphery, routed controller, extracted array |
| read_access_stretch (stretch) | fs vdd=1.08 | 2.039 ns | at most 3 ns | 0.9607 ns | schematic periphery, routed controller, extracted array |
| wake | typ | 41.61 ns | at most 60 ns | 18.39 ns | schematic periphery, routed controller, extracted array |
| wake | slow | 42.67 ns | at most 60 ns | 17.33 ns | schematic periphery, routed controller, extracted array |
| wake | fast | 41.13 ns | at most 60 ns | 18.87 ns | schematic periphery, routed controller, extracted array |
| wake | sf | 42.07 ns | at most 60 ns | 17.93 ns | schematic periphery, routed controller, extracted array |
| wake | fs | 42.12 ns | at most 60 ns | 17.88 ns | schematic periphery, routed controller, extracted array |
| wake_intact | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| wake_intact | slow | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| wake_intact | fast | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| wake_intact | sf | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| wake_intact | fs | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| power | typ | 161.9 uW | at most 250 uW | 88.07 uW | schematic periphery, routed controller, extracted array |
| read_mismatch | typ vdd=1.08 sample 1 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| read_mismatch | slow vdd=1.08 sample 1 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| read_mismatch | fast vdd=1.08 sample 1 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| read_mismatch | sf vdd=1.08 sample 1 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| read_mismatch | fs vdd=1.08 sample 1 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| leak_retention | typ | 2.444 nA | at most 50 nA | 47.56 nA | schematic periphery, routed controller, extracted array |
| leak_retention_hot (stretch) | fast | 327.8 nA | at most 250 nA | -77.84 nA | schematic periphery, routed controller, extracted array |
| model_access | typ | 0.971 % | at most 15 % | 14.03 % | model against the transistor access deck |
| qcrit_active | typ temp=-40 vdd=1.08 | 24.98 fC | at least 6 fC | 18.98 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | typ temp=85 vdd=1.08 | 24.37 fC | at least 6 fC | 18.37 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | slow temp=-40 vdd=1.08 | 22.75 fC | at least 6 fC | 16.75 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | slow temp=85 vdd=1.08 | 22.33 fC | at least 6 fC | 16.33 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | fast temp=-40 vdd=1.08 | 23.84 fC | at least 6 fC | 17.84 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | fast temp=85 vdd=1.08 | 23.32 fC | at least 6 fC | 17.32 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | sf temp=-40 vdd=1.08 | 26.59 fC | at least 6 fC | 20.59 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | sf temp=85 vdd=1.08 | 26.1 fC | at least 6 fC | 20.1 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | fs temp=-40 vdd=1.08 | 23.03 fC | at least 6 fC | 17.03 fC | centre tile of the extracted 3 x 3 block |
| qcrit_active | fs temp=85 vdd=1.08 | 22.54 fC | at least 6 fC | 16.54 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | typ temp=-40 | 17.39 fC | at least 4 fC | 13.39 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | typ temp=85 | 17.28 fC | at least 4 fC | 13.28 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | slow temp=-40 | 15.78 fC | at least 4 fC | 11.78 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | slow temp=85 | 15.78 fC | at least 4 fC | 11.78 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | fast temp=-40 | 16.8 fC | at least 4 fC | 12.8 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | fast temp=85 | 16.54 fC | at least 4 fC | 12.54 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | sf temp=-40 | 18.8 fC | at least 4 fC | 14.8 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | sf temp=85 | 18.63 fC | at least 4 fC | 14.63 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | fs temp=-40 | 16.03 fC | at least 4 fC | 12.03 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention | fs temp=85 | 15.93 fC | at least 4 fC | 11.93 fC | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | typ temp=-40 | 2.965 x | at least 2 x | 0.965 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | typ temp=85 | 3.088 x | at least 2 x | 1.088 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | slow temp=-40 | 2.938 x | at least 2 x | 0.938 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | slow temp=85 | 3.003 x | at least 2 x | 1.003 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | fast temp=-40 | 2.667 x | at least 2 x | 0.667 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | fast temp=85 | 2.777 x | at least 2 x | 0.777 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | sf temp=-40 | 3.088 x | at least 2 x | 1.088 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | sf temp=85 | 3.196 x | at least 2 x | 1.196 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | fs temp=-40 | 2.892 x | at least 2 x | 0.892 x | centre tile of the extracted 3 x 3 block |
| qcrit_retention_gain | fs temp=85 | 2.965 x | at least 2 x | 0.965 x | centre tile of the extracted 3 x 3 block |
| hold_snm | typ temp=-40 sample 38 | 330.9 mV | at least 80 mV | 250.9 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | typ temp=85 sample 17 | 307.6 mV | at least 80 mV | 227.6 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | slow temp=-40 sample 46 | 321.8 mV | at least 80 mV | 241.8 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | slow temp=85 sample 19 | 319.3 mV | at least 80 mV | 239.3 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | fast temp=-40 sample 17 | 319.1 mV | at least 80 mV | 239.1 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | fast temp=85 sample 17 | 285.1 mV | at least 80 mV | 205.1 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | sf temp=-40 sample 19 | 309.1 mV | at least 80 mV | 229.1 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | sf temp=85 sample 17 | 296.8 mV | at least 80 mV | 216.8 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | fs temp=-40 sample 38 | 298.1 mV | at least 80 mV | 218.1 mV | centre tile of the extracted 3 x 3 block |
| hold_snm | fs temp=85 sample 47 | 289.6 mV | at least 80 mV | 209.6 mV | centre tile of the extracted 3 x 3 block |
| logic_bench | typ | 0 checks | at most 0 checks | 0 checks | controller RTL with the model, Icarus |
| logic_reset | typ | 0 outputs | at most 0 outputs | 0 outputs | controller RTL and gate netlist, Icarus |
| flow_violations | typ | 0 markers | at most 0 markers | 0 markers | routed controller, OpenROAD |
| flow_setup_slow | typ | 0.0265 ns | at least 0 ns | 0.0265 ns | routed controller, OpenROAD |
| flow_hold_slow | typ | 0.0868 ns | at least 0 ns | 0.0868 ns | routed controller, OpenROAD |
| flow_setup_fast | typ | 0.5246 ns | at least 0 ns | 0.5246 ns | routed controller, OpenROAD |
| flow_hold_fast | typ | 0.1489 ns | at least 0 ns | 0.1489 ns | routed controller, OpenROAD |
| flow_derate | typ | 5 % | at least 5 % | 0 % | routed controller, OpenROAD |
| header_overlap | typ | 0 ns | at most 0 ns | 0 ns | schematic header, extracted array |
| header_overlap | slow | 0 ns | at most 0 ns | 0 ns | schematic header, extracted array |
| header_overlap | fast | 0 ns | at most 0 ns | 0 ns | schematic header, extracted array |
| header_overlap | sf | 0 ns | at most 0 ns | 0 ns | schematic header, extracted array |
| header_overlap | fs | 0 ns | at most 0 ns | 0 ns | schematic header, extracted array |
| header_float | typ | 0.2493 ns | at most 2 ns | 1.751 ns | schematic header, extracted array |
| header_float | slow | 0.3811 ns | at most 2 ns | 1.619 ns | schematic header, extracted array |
| header_float | fast | 0.1915 ns | at most 2 ns | 1.808 ns | schematic header, extracted array |
| header_float | sf | 0.3137 ns | at most 2 ns | 1.686 ns | schematic header, extracted array |
| header_float | fs | 0.2939 ns | at most 2 ns | 1.706 ns | schematic header, extracted array |
| header_settle | typ | 1.576 ns | at most 20 ns | 18.42 ns | schematic header, extracted array |
| header_settle | slow | 1.987 ns | at most 20 ns | 18.01 ns | schematic header, extracted array |
| header_settle | fast | 1.177 ns | at most 20 ns | 18.82 ns | schematic header, extracted array |
| header_settle | sf | 1.64 ns | at most 20 ns | 18.36 ns | schematic header, extracted array |
| header_settle | fs | 1.71 ns | at most 20 ns | 18.29 ns | schematic header, extracted array |
| header_ir_drop | typ | 13.94 mV | at most 20 mV | 6.059 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop | fast | 15.66 mV | at most 20 mV | 4.344 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop_1v08 | typ vdd=1.08 | 11.82 mV | at most 20 mV | 8.177 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop_1v08 | slow vdd=1.08 | 11.11 mV | at most 20 mV | 8.89 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop_1v08 | fast vdd=1.08 | 11.83 mV | at most 20 mV | 8.171 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop_1v08 | sf vdd=1.08 | 9.541 mV | at most 20 mV | 10.46 mV | schematic periphery, routed controller, extracted array |
| header_ir_drop_1v08 | fs vdd=1.08 | 12.61 mV | at most 20 mV | 7.389 mV | schematic periphery, routed controller, extracted array |
| leak_retention_vdd | typ | 28.37 nA | at most 50 nA | 21.63 nA | schematic periphery, routed controller, extracted array |
| leak_retention_vret | typ | 0.5186 nA | at most 50 nA | 49.48 nA | schematic periphery, routed controller, extracted array |
| wake_vdda_retention | typ | 1.386 mV | at most 10 mV | 8.614 mV | schematic periphery, routed controller, extracted array |
| wake_vdda_retention | slow | 3.372 mV | at most 10 mV | 6.628 mV | schematic periphery, routed controller, extracted array |
| wake_vdda_retention | fast | 0.0498 mV | at most 10 mV | 9.95 mV | schematic periphery, routed controller, extracted array |
| wake_vdda_retention | sf | 0.3293 mV | at most 10 mV | 9.671 mV | schematic periphery, routed controller, extracted array |
| wake_vdda_retention | fs | 1.361 mV | at most 10 mV | 8.639 mV | schematic periphery, routed controller, extracted array |
| wake_vdda_active | typ | 8.333e-05 % | at most 1 % | 0.9999 % | schematic periphery, routed controller, extracted array |
| wake_vdda_active | slow | 0.0001852 % | at most 1 % | 0.9998 % | schematic periphery, routed controller, extracted array |
| wake_vdda_active | fast | 0.0006818 % | at most 1 % | 0.9993 % | schematic periphery, routed controller, extracted array |
| wake_vdda_active | sf | 9.259e-05 % | at most 1 % | 0.9999 % | schematic periphery, routed controller, extracted array |
| wake_vdda_active | fs | 0.0002778 % | at most 1 % | 0.9997 % | schematic periphery, routed controller, extracted array |
| precharge_after_wordline | typ | 243.5 ps | at least 100 ps | 143.5 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline | fast | 147.1 ps | at least 100 ps | 47.1 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline_1v08 | typ vdd=1.08 | 329.1 ps | at least 100 ps | 229.1 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline_1v08 | slow vdd=1.08 | 436.6 ps | at least 100 ps | 336.6 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline_1v08 | fast vdd=1.08 | 242.4 ps | at least 100 ps | 142.4 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline_1v08 | sf vdd=1.08 | 315.6 ps | at least 100 ps | 215.6 ps | schematic periphery, routed controller, extracted array |
| precharge_after_wordline_1v08 | fs vdd=1.08 | 352 ps | at least 100 ps | 252 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address | typ | 187.4 ps | at least 50 ps | 137.4 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address | fast | 139.9 ps | at least 50 ps | 89.86 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address_1v08 | typ vdd=1.08 | 241.6 ps | at least 50 ps | 191.6 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address_1v08 | slow vdd=1.08 | 299.4 ps | at least 50 ps | 249.4 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address_1v08 | fast vdd=1.08 | 196.9 ps | at least 50 ps | 146.9 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address_1v08 | sf vdd=1.08 | 234.9 ps | at least 50 ps | 184.9 ps | schematic periphery, routed controller, extracted array |
| wlen_after_address_1v08 | fs vdd=1.08 | 248.6 ps | at least 50 ps | 198.6 ps | schematic periphery, routed controller, extracted array |
| wlen_idle | typ | 2.307 mV | at most 300 mV | 297.7 mV | schematic periphery, routed controller, extracted array |
| wlen_idle | fast | 2.976 mV | at most 300 mV | 297 mV | schematic periphery, routed controller, extracted array |
| wlen_idle_1v08 | typ vdd=1.08 | 1.954 mV | at most 300 mV | 298 mV | schematic periphery, routed controller, extracted array |
| wlen_idle_1v08 | slow vdd=1.08 | 1.651 mV | at most 300 mV | 298.3 mV | schematic periphery, routed controller, extracted array |
| wlen_idle_1v08 | fast vdd=1.08 | 2.208 mV | at most 300 mV | 297.8 mV | schematic periphery, routed controller, extracted array |
| wlen_idle_1v08 | sf vdd=1.08 | 1.98 mV | at most 300 mV | 298 mV | schematic periphery, routed controller, extracted array |
| wlen_idle_1v08 | fs vdd=1.08 | 1.883 mV | at most 300 mV | 298.1 mV | schematic periphery, routed controller, extracted array |
| power_errors | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors | fast | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors_1v08 | typ vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors_1v08 | slow vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors_1v08 | fast vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors_1v08 | sf vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| access_errors_1v08 | fs vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| leak_errors | typ | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| leak_errors | fast | 0 bits | at most 0 bits | 0 bits | schematic periphery, routed controller, extracted array |
| read_split | typ vdd=1.08 sample 3 | 143.9 mV | at least 100 mV | 43.86 mV | schematic slice, extracted cells, tile wire loads |
| read_split | slow vdd=1.08 sample 3 | 133.5 mV | at least 100 mV | 33.51 mV | schematic slice, extracted cells, tile wire loads |
| read_split | fast vdd=1.08 sample 3 | 153.6 mV | at least 100 mV | 53.62 mV | schematic slice, extracted cells, tile wire loads |
| read_split | sf vdd=1.08 sample 3 | 134 mV | at least 100 mV | 34.04 mV | schematic slice, extracted cells, tile wire loads |
| read_split | fs vdd=1.08 sample 3 | 161.2 mV | at least 100 mV | 61.25 mV | schematic slice, extracted cells, tile wire loads |
| column_errors | typ vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| column_errors | slow vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| column_errors | fast vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| column_errors | sf vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| column_errors | fs vdd=1.08 | 0 bits | at most 0 bits | 0 bits | schematic slice, extracted cells, tile wire loads |
| column_split | typ vdd=1.08 | 190.7 mV | at least 100 mV | 90.71 mV | schematic slice, extracted cells, tile wire loads |
| column_split | slow vdd=1.08 | 180.7 mV | at least 100 mV | 80.67 mV | schematic slice, extracted cells, tile wire loads |
| column_split | fast vdd=1.08 | 196.9 mV | at least 100 mV | 96.95 mV | schematic slice, extracted cells, tile wire loads |
| column_split | sf vdd=1.08 | 179.6 mV | at least 100 mV | 79.58 mV | schematic slice, extracted cells, tile wire loads |
| column_split | fs vdd=1.08 | 211.3 mV | at least 100 mV | 111.3 mV | schematic slice, extracted cells, tile wire loads |

## Radiation

### Critical charge

The critical charge is the smallest charge of a current pulse into a storage node that flips
the cell. The model bench at typ (1.2 V active, 0.8 V retention, 27 C, run of the CI above,
extracted tile) gives each node and stored level in each phase of a cycle. It strikes the drawn
tile extracted alone, whose plates have less wiring beside them than in the array, so its
figures are a little below those of the centre tile of the 3 x 3 block (16.65 fC at 27 C against 17.28
and 17.39 fC at 85 C and -40 C, in retention at typ):

| phase | q holds 1 | q holds 0 | qb holds 1 | qb holds 0 |
|---|---|---|---|---|
| idle, wordline low | 26.76 fC | 32.68 fC | 26.76 fC | 32.68 fC |
| read, wordline high | 20.58 fC | 30.32 fC | 20.58 fC | 30.32 fC |
| half-selected in a write | 21.04 fC | 30.32 fC | 21.04 fC | 30.32 fC |
| retention at 0.8 V | 16.65 fC | 18.00 fC | 16.65 fC | 18.00 fC |

The node that holds one is the weaker in every phase, since its charge is restored through
the PMOS. Over the corners the signoff rows, on the centre tile of the extracted 3 x 3 block,
give at worst 22.33 fC active with the wordline low (slow, 85 C) and 15.78 fC in retention
(slow, both temperatures), against the limits of 6 fC and 4 fC. The retention critical charge
is at least 2.667 times that of the same block with its cap_cmim removed (fast, -40 C); the
tile extracted alone gave 2.53 with the earlier plates and the block's centre 2.339
(doc/notes/retention-gain-neighbourhood.rst). A strike campaign on the model of an earlier
run, with the earlier plates (doc/notes/model-strikes.rst), found the first upsets at 15 fC,
in retention; it was not run again with the present plates.

### Upset capacitance

`make offset-sweep CORNER=typ` fits the critical charge against a lowered pull-up source on
the centre tile of the extracted 3 x 3 block (active, 1.2 V, 27 C; the plot that `make all`
drew in the CI run above, 35.3 s of CPU). The slope gives an upset capacitance of 51.75 fF
for the hardened cell and 20.52 fF for the same extracted block with its cap_cmim removed, and
the fit gives 27.70 fC and 10.05 fC of critical charge at zero offset. The slope also holds the
loss of restoring current as the source is lowered, so it is larger than the node
capacitance.

![critical charge against offset](plots/offset_sweep.png)

### Upset rate estimate

These are estimates from the Petersen figure of merit, not measurements. They take the
retention critical charge of the centre tile of the extracted 3 x 3 block at slow (15.78 fC,
the node storing one, the worse of -40 C and 85 C, `make rate` run on the build of the CI run
of 1e3c240, extracted), the whole tile area (54.5 um2) as the sensitive area, and a charge
collection depth that the formula needs and the models do not give:

| collection depth | upset rate | threshold LET |
|---|---|---|
| 1 um | 1.1e-4 per bit and day | 1.58 MeV cm2/mg |
| 2 um | 4.4e-4 per bit and day | 0.79 MeV cm2/mg |

The figure of merit is 5e-10 and the LET is 100 MeV cm2/mg per pC/um ("Assessing the SEU
Resistance of CMOS Latches Using Alpha-Particle Sensitive Test Circuits", M. Buehler,
B. Blaes, R. Nixon, Section 1). Each row is `make rate AREA_UM2=54.5 DEPTH_UM=1` or `2`.

## Layout

The bit cell tile is 10.08 x 5.38 um and is mirrored in both axes across the 16 x 16 array
(161.28 x 86.08 um). Each tile has its own substrate and well taps. The two storage nodes and
their plates are mirror images. The MIM top plates are on VSS through TopVia1 and TopMetal1,
and the bottom plates on Metal5 are the storage nodes (doc/notes/layout.rst).

![bit cell tile](plots/sibra_tile.png)

![16 x 16 array](plots/sibra_array.png)

## Open items

signoff/pending lists what is not met or not built:

- leak_retention_hot, the stretch goal of 250 nA at fast and 85 C, is missed at 327.84 nA.
  About 145 nA flows from VRET through the cells and 183 nA from VDD through the off
  precharge devices and column gates. A longer latch channel, a longer access channel and the
  settled bitline level did not bring it under 250 nA (doc/notes/leak-hot.rst). The row at
  typ is met.
- The kit's LU.b rule in signoff's DRC checks less than the rule says. The project's own
  check (`make lub`) stands in for it and finds no violation. The wide-line spacing rules are
  run by signoff's DRC alone.
- The project's CI, `bash .ci/run`, took 41 minutes on 8 cores in the run that this sheet
  names, under the 45 minutes that it aims at, but 55 minutes in the run before it with the
  same benches, so the item stays listed; the pattern bench sets its length.
- The 64 x 64 macro from the same cell is not built.
