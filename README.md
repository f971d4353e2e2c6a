# SIBRA

SIBRA is a 256-bit single-port SRAM macro, 32 words of 8 bits, on IHP SG13G2. It serves a
rad-tolerant microcontroller that sleeps most of its orbit. In sleep the array drops to a
0.8 V retention rail, and a cap_cmim capacitor from each storage node to ground keeps the
critical charge there at least 4 fC and at least twice that of the same cell without the
capacitors. The macro wakes to full speed within three clock cycles.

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

## Results

The figures below come from `signoff run signoff/sibra.toml` in `bash .ci/run` on a clean clone
of commit d740516 (2026-12-25, 41 minutes on 8 cores, rc 0, SIGNOFF PASS for sibra and for
sibra_array, the four planted faults caught: sae_in_write, sae_chain_short, slice_data_swap and
ready_early). The run before it, on 1e3c240 with the same circuits and benches, wrote the same
spec/values.csv and took 55 minutes (doc/notes/bench-cpu.rst). The stretch row leak_retention_hot is printed as missed and gates nothing, so it
stays in signoff/pending. Each is the worst over the five corners of signoff/sibra.limits.toml
(typ, slow, fast, sf, fs) unless the row names fewer. CPU is that of one run of the bench in
the same CI run, one ngspice thread a run. doc/datasheet.md gives every row at every corner
with its margin.

The macro benches (access, wake, leak, pattern, power) run the schematic periphery, the
controller as the OpenROAD flow routed it (clock tree, port buffers and the wiring capacitance
of its SPEF) and the extracted 16 x 16 array. The bit cell rows strike the centre tile of
sibra_nbhd, a drawn 3 x 3 block of the tile extracted with its wiring, the eight neighbours
holding the data worst for the retention gain (doc/notes/retention-gain-neighbourhood.rst).
read_mc runs one schematic column slice with extracted cells and the tile's wire loads. The
column bench runs the same deck without mismatch, one run a corner, and the planted faults of
the read path are aimed at its rows (doc/notes/planted-faults.rst).

| row | limit | worst figure | where | netlist | bench, CPU a run |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 bits | typ | macro, extracted array | pattern, 1764 to 2077 s |
| pattern | 0 bits | 0 bits | every corner | macro, extracted array | pattern |
| read_access | 4.0 ns at 1.08 V | 2.554 ns | slow | macro, extracted array | access, 280 to 326 s |
| read_access_stretch | 3.0 ns at 1.08 V | 2.554 ns | slow | macro, extracted array | access |
| read_mismatch | 0 errors, 30 samples | 0 errors | every corner | slice, extracted cells | read_mc, 9 to 15 s a sample |
| qcrit_active | 6 fC at 1.08 V | 22.33 fC | slow, 85 C | 3 x 3 block, extracted | qcrit_active, 9.2 to 13.3 s |
| qcrit_retention | 4 fC at 0.8 V | 15.78 fC | slow, -40 C and 85 C | 3 x 3 block, extracted | qcrit_retention, 40.1 to 45.5 s |
| qcrit_retention_gain | 2x | 2.667x | fast, -40 C | 3 x 3 block, extracted | qcrit_retention |
| hold_snm | 80 mV, 50 samples | 285.1 mV | fast, 85 C, sample 17 | 3 x 3 block, extracted | snm, 0.44 to 0.68 s a sample |
| wake | 60 ns | 42.67 ns, first WLEN at edge 2 | slow | macro, extracted array | wake, 113 to 119 s |
| wake_intact | 0 bits | 0 bits | every corner | macro, extracted array | wake |
| leak_retention | 50 nA at typ | 2.44 nA | typ, 27 C | macro, extracted array | leak, 54 s |
| leak_retention_hot (stretch) | 250 nA | 327.8 nA, unmet | fast, 85 C | macro, extracted array | leak, 49 s |
| power | 250 uW at typ | 161.9 uW | typ, 50 MHz | macro, extracted array | power, 188 s |
| model_access | 15% at typ | 0.97% (model 1.599 ns, transistors 1.584 ns at 1.2 V) | typ | model | model, 382 s |
| logic_bench | 0 failures | 0 | no corner | RTL with the model | ctrl_tb |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL and gate netlist | ctrl_reset |
| flow_violations | 0 | 0 | no corner | routed controller | flow |
| flow_setup_slow, flow_hold_slow | 0 ns | 0.0265 ns, 0.0868 ns | slow Liberty | routed controller | flow |
| flow_setup_fast, flow_hold_fast | 0 ns | 0.5246 ns, 0.1489 ns | fast Liberty | routed controller | flow |
| flow_derate | 5% | 5% | | routed controller | flow |

The leakage rows hold the macro in the state that a real sleep entry leaves, after a sleep of
1 s with the bitlines and data lines at their settled levels, and count every current into the
array. The project's own rows in the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| leak_retention_vdd, macro current from VDD in retention | 50 nA at typ | 28.37 nA | typ |
| leak_retention_vret, macro current from VRET in retention | 50 nA at typ | 0.52 nA | typ |
| wake_vdda_retention, VDDA against VRET in retention | 10 mV | 3.37 mV | slow |
| wake_vdda_active, VDDA against VDD before edge 2 | 1% | 0.0007% | fast |
| precharge_after_wordline, last wordline below 0.3 V to PRE_N below VDD - 0.3 V | at least 100 ps | 147.1 ps | fast |
| wlen_after_address, WLEN after EN and the switching row lines | at least 50 ps | 139.9 ps | fast |
| wlen_idle, WLEN in the idle cycle after an access | 300 mV | 3.0 mV | fast |
| read_split, split at SAE in every read_mc sample | at least 100 mV | 133.5 mV | slow, sample 3 |
| power_errors, wrong bits of Q in the power bench's reads of 0xA5 and 0x5A | 0 bits | 0 bits | typ |
| access_errors, access_errors_1v08, wrong bits of Q in the access bench's reads | 0 bits | 0 bits | every corner |
| leak_errors, storage nodes off the checkerboard after the leak bench's 1 s sleep | 0 bits | 0 bits | typ, fast |
| column_errors, wrong Q, wrong cell states and SAE in a write in the column bench | 0 bits | 0 bits | every corner |
| column_split, split at SAE in the column bench | at least 100 mV | 179.6 mV | sf |
| header_overlap, both header gates on | 0 ns | 0 ns | every corner |
| header_float, both header gates off | 2 ns | 0.38 ns | slow |
| header_settle, RET fall to VDDA within 1% of VDD | 20 ns | 1.99 ns | slow |
| header_ir_drop, VDDA drop over the macro's writes | 20 mV | 15.7 mV | fast |

The header bench takes 17 to 18 s a corner and the column bench 11 to 14 s; the fault check
took 186 s. signoff/sibra_array.toml in the same run: the tile
(54.5 um2 drawn area), the 3 x 3 block of the cell benches (489.0 um2) and the array
(13,893 um2) pass DRC and LVS, and the extracted array alone draws leak_array = 2.33 nA at typ
(limit 50 nA). The tile, block and array are described in doc/notes/layout.rst.

![bit cell tile](doc/plots/sibra_tile.png)

The offset sweep at typ (`make offset-sweep CORNER=typ`, centre tile of the extracted 3 x 3
block, active at 1.2 V, 27 C; the plot that `make all` drew in the CI run above, 35.3 s of CPU)
gives an upset capacitance of 51.75 fF for the hardened cell, with 27.70 fC of critical charge
at zero offset from the fit, against 20.52 fF and 10.05 fC for the same extracted block with
its cap_cmim removed. The slope also contains the loss of restoring current as the pull-up
source is lowered, so it is larger than the node capacitance. signoff's rebuilt check compares
the plot with the committed one.

![offset sweep](doc/plots/offset_sweep.png)

## SIBRA-64

SIBRA-64 is the larger macro built from the same drawn bit cell: 4,096 bits as 512 words of
8 bits, in 64 rows of 64 columns with an 8:1 column mux, behind the same byte-wide port with
A[8:0]. A[8:3] selects the row and A[2:0] the column of each group of eight, so bit k of
every word sits in columns 8k to 8k + 7 and neighbouring cells of a row belong to different
words. The controller is the same RTL with its address widths as parameters
(rtl/sibra64_ctrl.sv), through the same flow.

Each row carries a wordline per word: local wordline 8r + w reaches the eight cells of word w
in row r, so an access opens the eight cells that it reads or writes and no column is
half-selected. A local gate for each word combines the row select with the word enable
CW[w] = COL[w] AND WLEN, so WLEN reaches a wordline through three gates. WLEN is self-timed:
one stop latch ends it a few gates after the SAE chain's request in a read, so the wordline
falls within 200 ps of SAE, and after a chain that outlasts the cell's flip in a write. Only
the accessed columns are released from precharge (doc/notes/sibra64-wordline-per-word.rst).

```
            A[8:3]                          CLK CS WE A[2:0] D[7:0] SLEEP RST_N
              |                                          |
   +----------v-----------+     +------------------------v----------------------+
   | 3 x 2-to-4 predecode |<----| sibra64_ctrl (same RTL, kit standard cells)   |
   | NAND3 + row select   |A, EN| COL[7:0] one-hot, all low while ISO is high    |
   +----------+-----------+     +--+--------+---------+---------+--------+-------+
              | RS[63:0]           | CLK_WL | COL[7:0]| D WE    | ISO    | RET
   +----------v-----------+     +--v--------------+   |         |        |
   | 512 local gates and  |<----| self-timed WLEN,|   |         |        +-> header pair
   | drivers, CW[7:0] =   |WLEN | stop latch, SAE |   |         |            VDD / VRET -> VDDA
   | COL AND WLEN         |     | chain, PRE_N[7:0]   |         |            (about 93 pF)
   +----------+-----------+     +-------+---------+   |         |
              | WL[511:0], 8 a row      | SAE PRE_N    |         |
   +----------v-----------+             |              |         |
   | 64 x 64 bit cells    |             |              |         |
   | (drawn tile), VDDA   |             |              |         |
   +----------+-----------+             |              |         |
              | BL[63:0] BLB[63:0]      |              |         |
   +----------v-------------------------v--------------v---------v----------------+
   | precharge of each column select, 8:1 mux + write driver + data-line keeper,  |
   | latch sense amplifier and output latch, 8 bit slices of 8 columns            |
   +----------+-------------------------------------------------------------------+
              v Q[7:0]                                                   READY
```

The figures below come from `bash .ci/run` on a clean clone of commit 5243946, one ngspice
thread a run, the runs of both macros side by side on 8 cores. The macro benches run the schematic periphery, the controller as routed and a
reduced array that sibra/reduced.py builds from the extracted bit cell and the schematic
64 x 64 array: row 63 and word 7 of rows 0, 1, 31 and 62 are whole cells, every other cell
is a load lumped by column, and the local wordline gates of the rows that no bench accesses
are loads on their row select and CW lines (doc/notes/sibra64-reduced-array.rst). The
pattern bench also runs the row decoder's rows that it never accesses as loads on the
predecode lines; the power bench keeps the whole decoder. Every SIBRA-64 bench runs ngspice
with `method=gear` at its default tolerances and a largest step of 1 ns. Rows are
judged in signoff/sibra64.toml against the locked signoff/sibra64.limits.toml, and rows
without a bench yet stand in signoff/pending with what is missing. The 64 x 64 array is not
drawn yet.

| row | limit | worst figure | corner | run | netlist |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 bits | typ | pattern bench at typ, 2686 s | macro, reduced array, schematic |
| pattern | 0 bits | 0 bits | every corner | the same bench at slow, fast, sf and fs, 2410 to 2809 s | macro, reduced array, schematic |
| write_margin | at least 100 ps | 418.2 ps | fast | the same runs, 24 writes of 8 cells | macro, reduced array, schematic |
| wl_after_sae | at most 200 ps | 164.0 ps | sf | the same runs, 25 reads | macro, reduced array, schematic |
| split_at_sae | at least 100 mV | 151.3 mV | sf | the same runs, 25 reads, no mismatch | macro, reduced array, schematic |
| wlen_after_address | at least 50 ps | 65.2 ps | fast | the same runs, 48 accesses | macro, reduced array, schematic |
| wlen_idle | at most 300 mV | 0.49 mV | fast | the same runs, 2 idle cycles | macro, reduced array, schematic |
| cell_errors | 0 cells | 0 cells | every corner | the same runs, 96 whole cells after each of 49 accesses | macro, reduced array, schematic |
| power | at most 250 uW | 281.1 uW, missed, in signoff/pending | typ | power bench at typ, the row moving at every access, 1146 s | macro, reduced array, schematic |
| power_errors | 0 bits | 0 bits | typ | the same run, 9 reads | macro, reduced array, schematic |
| logic_bench | 0 failures | 0 | none | `signoff sim signoff/sibra64.toml ctrl_tb` on bc0137d | RTL around the model |
| logic_reset | 0 unknown outputs | 0 | none | `signoff sim signoff/sibra64.toml ctrl_reset` on bc0137d | RTL and gate netlist |
| flow_violations | 0 | 0 | slow and fast Liberty | `bash flow/run_flow.sh sibra64_ctrl` on bc0137d | routed controller |
| flow setup and hold slack, slow and fast | at least 0 ns | 0.0504, 0.0783, 0.5365, 0.1450 ns | slow and fast Liberty | the same flow run | routed controller |
| model checkerboard, all 512 words | 0 errors | 0 | none | `make model-pattern` on bc0137d | model |

The power row is missed. Three sets of row decoder sizes took the macro from 303.3 uW to
281.1 uW, and the parts that a decoder does not touch already take about 272 uW, so the row
stays in signoff/pending with its best figure. The power by part, the energy of each access and
those attempts are in doc/notes/sibra64-power.rst, the wordline per word and its decoder in
doc/notes/sibra64-wordline-per-word.rst.

The kit has its own 512 x 8 single-port macro, RM_IHPSG13_1P_512x8_c3. Its typical Liberty
gives the figures in the first column at 1.2 V and 25 C; the second column is SIBRA-64's
power bench above (tt, 1.2 V, 27 C, schematic periphery and reduced array).

| figure | RM_IHPSG13_1P_512x8_c3 | SIBRA-64 |
|---|---|---|
| energy of a read | 12.1 pJ | 4.87 pJ |
| energy of a write | 16.0 pJ | 6.37 pJ |
| power at 50 MHz, reads and writes alternating | about 700 uW | 281.1 uW |
| area | 26,138 um2 | array of drawn tiles alone 222,100 um2 (64 x 64 x 10.08 x 5.38 um), periphery not drawn |

SIBRA-64 takes about two fifths of the kit macro's energy an access. Its tile carries two
cap_cmim plates for the critical charge, so its array alone is 8.5 times the kit macro's
whole area.

CPU of each SIBRA-64 bench at typ, with its devices and iterations a cycle:

| bench | cpu_s | devices | iterations a cycle | run |
|---|---|---|---|---|
| pattern | 2686 | 3,842 PSP | 1,006 | typ, the run of the table above |
| power | 1146 | 4,408 PSP | 1,031 | typ, the run of the table above |
| ctrl_tb | 0.4 | Icarus, RTL around the model |  | bc0137d |
| ctrl_reset | 0.2 | Icarus, RTL and gate netlist |  | bc0137d |
| flow | 62 | OpenROAD, controller |  | bc0137d |

The CPU at every corner, the cause of the first cut's time-step failure, the solver's share
of each figure and every clean-clone CI run are in doc/notes/sibra64-bench-cpu.rst.
`bash .ci/run` on a clean clone of 5243946, the commit of these tables, took 112 minutes on
8 cores (6724 s, rc 0): SIGNOFF PASS for sibra and sibra_array, and sibra64 open on the rows
of signoff/pending alone. Two more pattern runs of the working tree shared the cores with it
for most of its first hour. On a clean clone of 04eeecc, which adds documents, make targets and their flags
of sibra/reduced.py alone, with nothing else running, it took 114 minutes (6844 s, rc 0) with the same figures.
That is over the 90 minutes that CI must stay under, so the item ci-time stays in
signoff/pending.

## Set-up and run

On a fresh machine with the tools of the chip kind (the IHP kit under `$PDK_ROOT`, ngspice,
xschem, Yosys, Icarus), two commands do everything:

```
bash .ci/run          # installs what it uses, builds, tests, runs signoff on every configuration
make test             # the measurement code's tests alone (pytest)
```

The project needs `signoff`, the sign-off tool installed on these machines. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, signoff/pending, which `.ci/run` prints. Three configurations
are run: signoff/sibra.toml (kind models, the specification's rows on the macro and its
blocks) and signoff/sibra_array.toml (kind analog, DRC, LVS and extraction of the drawn bit
cell and array, with the array's own leakage row), both signed off, and
signoff/sibra64.toml (kind models, the rows of SIBRA-64), which stays open until every row
in signoff/pending is built and met.

signoff's DRC runs the kit's KLayout rules. Two of them are listed in signoff/pending. The
kit's LU.b flags only an N+ area that lies wholly beyond 20 um of a substrate tie, so the
project's own check, `make lub` (scripts/check_lub.py), stands in for it in CI: every part of
every N+ area outside the N-well must lie within 20 um of a contacted substrate tie. The
wide-line spacing rules are run by signoff's DRC alone, and the project keeps no copy of a
signoff check, so their item stays listed.

## Ports

| port | dir | description |
|---|---|---|
| CLK | in | clock, 50 MHz nominal; inputs are taken at its rising edge |
| RST_N | in | asynchronous reset of the controller, low active |
| CS, WE | in | access this cycle; write when WE is high |
| A[4:0] | in | word address: A[4:1] selects the row, A[0] the column of each bit pair |
| D[7:0] | in | write data |
| Q[7:0] | out | read data, held until the next read; undefined until the first read after power-up |
| SLEEP | in | high requests retention, low requests wake |
| READY | out | high when accesses are accepted |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VSSA | supply | ground of the array, tied to VSS where the macro is placed |
| VRET | supply | retention rail, 0.8 V |

Supplies come up with VDD first and RST_N low, then VRET. VRET is removed before VDD.

## Operation

Inputs are registered at the rising edge of CLK. WLEN rises a replica delay after CLK
(the replica copies clock-to-Q plus predecode) and falls with CLK, and the selected wordline
follows it. Precharge is released when CLK rises and turned on again only after the
wordline has fallen. SAE fires from WLEN through an inverter chain in reads only, so Q keeps
the last read data through writes and idle cycles.

The edge that samples SLEEP high takes no access and puts the array on VRET. In retention the
wordlines are clamped low, precharge and both column gates are off, the bitlines float, and
keepers hold the data lines at VDD. The edge that
samples SLEEP low (edge 0) puts it back on VDD, READY is registered high at edge 1, and the
first access is taken at edge 2. An access request at edge 1 is ignored, because EN is
registered from the value of READY before the edge. RST_N acts like a wake: RET low, READY
high at the first edge after its release. CLK may stop in retention and must run again
before SLEEP falls.

The macro benches run the controller as the flow routed it, with its clock tree and the
wiring capacitance of its SPEF. The WLEN replica is clocked from CLK_WL, a leaf of that tree,
so it starts together with the flip-flops that launch the address and EN
(doc/notes/wlen-clock-leaf.rst).

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, places and routes the controller with the OpenROAD flow and converts its final netlist (clock tree and wiring capacitance) to SPICE, draws the bit cell and array, types the bench include files and the test logs |
| `make layout`, `make doc-plots` | draws build/layout/sibra_bitcell.gds, sibra_nbhd.gds (the 3 x 3 block) and sibra_array.gds in Magic; copies the plots of both layouts and of the offset sweep at typ into doc/plots |
| `make lub [LUB_GDS=...]` | the project's LU.b check on the drawn array |
| `make qcrit MODE=active\|retention CORNER=typ` | critical charge of each node and state on the centre tile of the extracted 3 x 3 block, worst case named |
| `make offset-sweep CORNER=typ` | critical charge against pull-up offset on the centre tile of the extracted 3 x 3 block, with and without the block's MIM capacitors, upset capacitance, build/plots/offset_sweep-typ.png |
| `make rate AREA_UM2=... DEPTH_UM=... [RATE_CORNER=slow] [QC_FC=...]` | Petersen upset rate estimate and threshold LET, from the centre tile of the extracted 3 x 3 block at the worse of -40 C and 85 C |
| `make snm CORNER=...` | hold noise margin, labelled nominal or with its seed |
| `make access`, `wake`, `pattern`, `power`, `leak`, `header` `CORNER=...` | one bench at one corner through `signoff sim` |
| `make power-up CORNER=...` | VRET ramped before VDD on the macro, current drawn from VRET (doc/notes/power-up.rst) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/notes/crossings.rst) |
| `make test-cases` | the ngspice logs that the log tests read, built again |
| `make test` | pytest suite of the measurement code |
| `make ctrl-tb` | logic bench of the controller RTL with the model as its array, through `signoff sim` (doc/notes/logic-bench.rst) |
| `make check` | what CI runs |
| `make flow` | the controller through the stock OpenROAD flow, timed at slow and fast with a 5% derate (doc/notes/controller-flow.rst) |
| `make ctrl-reset` | the reset test of the controller RTL and gate netlist in Icarus |
| `make ctrl-equiv` | the sequencer against the previous RTL in lockstep and by proof, outside CI (doc/notes/sequencer.rst) |
| `make ctrl64` | the SIBRA-64 controller (rtl/sibra64_ctrl.sv): its gates, and its routed netlist as SPICE from `bash flow/run_flow.sh sibra64_ctrl`; `make ctrl` builds it too |
| `make build/benches/sibra64_array_reduced.sp build/benches/sibra64_wordlines_reduced.sp` | the reduced SIBRA-64 array and local wordlines from the schematic netlists, for running its decks by hand (doc/notes/sibra64-reduced-array.rst) |
| `make build/benches/sibra64_rowdec_reduced.sp build/benches/sibra64_wordlines_quiet_reduced.sp` | the row decoder and local wordlines as the SIBRA-64 pattern bench reduces them |
| `make model-pattern` | the checkerboard and its inverse over all 512 words of SIBRA-64 on the model (doc/notes/model-pattern.rst) |
| `make model-check` | the model bench at typ: block runs, the model in Icarus, the transistor access deck (doc/notes/model.rst) |
| `make strikes [MODEL_RUN=...]` | strike campaign on the model of one model run, outside CI (doc/notes/model-strikes.rst) |
| `make read-plot` | the access bench at typ, the plot of its read of word 31 (doc/plots/read_typ.png) and the times of WLEN, WL15, SAE and Q7 after CLK with the split at SAE |
| `python3 scripts/type_row_table.py RUN/spec/values.csv signoff/sibra.limits.toml signoff/sibra.toml` | the datasheet's table of every row at every corner, with margin and source, from a signoff run |

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (some typed out by scripts/type_*.py) |
| layout/ | Magic Tcl scripts of the bit cell tile, the 3 x 3 block of the cell benches and the 16 x 16 array |
| spice/ | row decoders, local wordlines, bit slices, arrays and 3 x 3 block (typed out by scripts/gen_array.py and scripts/type_rowdec64.py), macros of SIBRA and SIBRA-64 |
| rtl/ | controller SystemVerilog |
| flow/ | OpenROAD flow settings, constraints and the script that runs and times it |
| model/ | real-number SystemVerilog model of the macro core and its testbenches |
| benches/ | ngspice decks; the macro decks are typed out by scripts/type_benches.py (SIBRA) and scripts/type_benches64.py (SIBRA-64), their preload and check lists into build/benches |
| sibra/ | measurement code: ngspice runner, critical charge, offset sweep, rate, hold SNM, power-up, model parameters, strike campaigns, the SIBRA-64 reduced array and the runner of its macro decks |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest suite; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, plots |
