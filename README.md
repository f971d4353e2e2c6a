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

Every figure below is from the schematic: the periphery, the controller's kit cells and the
bit cell and array, with estimated wire loads in place of the layout that is not drawn yet.
Each is the worst over the five corners of signoff/sibra.limits.toml (typ, slow, fast, sf, fs),
from the `signoff run signoff/sibra.toml` of `bash .ci/run` in a clean clone of commit 7722bb7
(2026-12-24, KLU solver, macro benches started from initial conditions, 53 minutes on 8
cores), unless the row names fewer corners. CPU
times are those of that run, one ngspice thread a run. The specification asks for the
extracted array or cell in several rows, so those rows are met on the schematic only until
the layout exists.

| row | limit | worst figure | where | bench, CPU a run |
|---|---|---|---|---|
| read_access | 4.0 ns at 1.08 V | 2.16 ns | slow | access, 257 to 309 s |
| read_access_stretch | 3.0 ns at 1.08 V | 2.16 ns | slow | access |
| read_mismatch | 0 errors, 30 samples | 0 errors; smallest split at SAE 122 mV | sf | read_mc, 18 to 35 s |
| qcrit_active | 6 fC at 1.08 V | 10.16 fC | slow, 85 C (five corners at -40 and 85 C) | qcrit_active, 4.7 to 6.2 s |
| qcrit_retention | 4 fC at 0.8 V | 6.73 fC | slow, 85 C | qcrit_retention, 14 to 17 s |
| qcrit_retention_gain | 2x | 2.20x | fast, -40 C | qcrit_retention |
| hold_snm | 80 mV, 50 samples | 287.1 mV | fs, 85 C | snm, 0.27 to 0.66 s a sample |
| wake | 60 ns | 42.2 ns, first WLEN at edge 2 | slow | wake, 114 to 142 s |
| wake_intact | 0 bits | 0 bits | every corner | wake |
| leak_retention | 50 nA at typ | 1.88 nA | typ, 27 C | leak, 10 s |
| leak_retention_hot (stretch) | 250 nA | 253.45 nA, unmet | fast, 85 C | leak, 8 s |
| pattern_typical | 0 bits | 0 bits | typ | pattern, 1734 s |
| pattern | 0 bits | 0 bits | every corner | pattern, 1653 to 1861 s |
| power | 250 uW at typ | 107.0 uW | typ, 50 MHz | power, 187 s |
| model_access, logic and flow rows | | not built yet | | signoff/pending |

The project's own header rows hold the header pair to its budgets: no overlap of the two
switches (0 ns at every corner), at most 0.35 ns with both off, VDDA within 1% of VDD 1.39 ns
after RET falls at slow (budget 20 ns), and at most 10.4 mV of write IR drop (budget 20 mV).
The offset sweep at typ (`make offset-sweep CORNER=typ`, schematic cell, active at 1.2 V)
gives an upset capacitance of 26.2 fF for the hardened cell against 13.1 fF without its MIM
capacitors. The slope also contains the loss of restoring current as the pull-up source is
lowered, so it is larger than the node capacitance.

![offset sweep](doc/plots/offset_sweep.png)


## Set-up and run

On a fresh machine with the tools of the chip kind (the IHP kit under `$PDK_ROOT`, ngspice,
xschem, Yosys, Icarus), two commands do everything:

```
bash .ci/run          # installs what it uses, builds, tests, runs signoff on every configuration
make test             # the measurement code's tests alone (pytest)
```

The project needs `signoff`, the sign-off tool installed on these machines. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, signoff/pending, which `.ci/run` prints. Two configurations are
signed off: signoff/sibra.toml (kind models, the specification's rows on the macro and its
blocks) and signoff/sibra_array.toml (kind analog, DRC, LVS and extraction of the drawn bit
cell and array, with the array's own leakage row).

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
| Q[7:0] | out | read data, held until the next read |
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

The edge that samples SLEEP high takes no access and puts the array on VRET. The edge that
samples SLEEP low (edge 0) puts it back on VDD, READY is registered high at edge 1, and the
first access is taken at edge 2. An access request at edge 1 is ignored, because EN is
registered from the value of READY before the edge. RST_N acts like a wake: RET low, READY
high at the first edge after its release. CLK may stop in retention and must run again
before SLEEP falls.

The rules that the pending flow must keep are in signoff/pending. When the controller goes
through the place-and-route flow, its clock tree delays the flip-flops against the WLEN
replica, which is clocked from the CLK pin. The macro benches must then use the routed
netlist with its tree, and WLEN must be clocked from a leaf of that tree.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, maps the controller to kit standard cells, draws the bit cell and array, types the bench include files and the test logs |
| `make layout`, `make layout-plots` | draws build/layout/sibra_bitcell.gds and sibra_array.gds in Magic; plots both into doc/plots |
| `make lub [LUB_GDS=...]` | the project's LU.b check on the drawn array |
| `make qcrit MODE=active\|retention CORNER=typ` | critical charge of each node and state, worst case named |
| `make offset-sweep CORNER=typ` | critical charge against pull-up offset, upset capacitance, doc/plots/offset_sweep.png |
| `make rate AREA_UM2=... DEPTH_UM=... [RATE_CORNER=slow] [QC_FC=...]` | Petersen upset rate estimate and threshold LET, from the worse of -40 C and 85 C |
| `make snm CORNER=...` | hold noise margin, labelled nominal or with its seed |
| `make access`, `wake`, `pattern`, `power`, `leak`, `header` `CORNER=...` | one bench at one corner through `signoff sim` |
| `make power-up CORNER=...` | VRET ramped before VDD on the macro, current drawn from VRET (doc/notes/power-up.rst) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/notes/crossings.rst) |
| `make test-cases` | the ngspice logs that the log tests read, built again |
| `make test` | pytest suite of the measurement code |
| `make ctrl-tb` | Icarus testbench of the controller RTL |
| `make check` | what CI runs |
| `make model-check` | not built yet; says so and fails |

## Files

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (some typed out by scripts/type_*.py) |
| layout/ | Magic Tcl scripts of the bit cell tile and the 16 x 16 array |
| spice/ | row decoder, bit slice, array (typed out by scripts/gen_array.py), macro |
| rtl/ | controller SystemVerilog |
| benches/ | ngspice decks; the macro decks are typed out by scripts/type_benches.py, their preload and check lists into build/benches |
| sibra/ | measurement code: ngspice runner, critical charge, offset sweep, rate, hold SNM, power-up |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | pytest suite; tests/cases holds the project's own test inputs, tests/faults the planted faults |
| doc/ | design review, design notes, plots |
