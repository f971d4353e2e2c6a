Design review
=============

The plan of SIBRA was reviewed before design work began, and reviewed again
for three further cases. Each finding is kept below with the failing case,
its severity, the fix in the design and the test or run that covers it.
Figures quoted here come from the schematic netlists unless a row says
extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - Inputs held by latches that open when CLK falls reach the write
       driver while the wordline is still falling, so writing word 4 with
       0x00 and then word 5 (same row) with 0xFF corrupts word 4.
     - serious
     - A, D, WE, CS and SLEEP are taken by flip-flops at the rising edge.
       WLEN rises a replica delay after CLK and falls with CLK.
     - pattern bench: inputs launched 0.2 ns after each rising edge, the
       two words of every row written back to back with opposite data.
   * - DR2
     - The model added the wordline delay in series with the SAE delay and
       gave 27% error.
     - serious
     - The model takes the larger of the bitline path and the SAE path,
       both counted from WLEN (model/sibra_core.sv), with each part from a
       block run at the same corner (sibra/model.py).
     - model_access row, at typ: 1.378 ns from the model against 1.367 ns
       from the transistor access deck at 1.2 V, 0.77% (``signoff sim
       signoff/sibra.toml model --corner typ``; parameters from the
       schematic periphery with the extracted array and cell). Fixed.
   * - DR3
     - SAE fired in writes, so Q took the written data and a dead read path
       could pass.
     - moderate
     - sibra_sadly fires SAE only when WE and ISO are low, so Q changes only
       on reads.
     - pattern bench: every read returns data opposite to the last Q.
   * - DR4
     - An access at the edge that samples SLEEP high was executed.
     - serious
     - EN is registered as CS AND NOT SLEEP AND READY.
     - wake bench: CS and WE high with opposite data at the entry edge,
       every storage node checked after wake. Logic bench ctrl_tb: CS and
       WE high at the entry edge take no access, and every word reads back
       after wake.
   * - DR5
     - The header pair switched on two clock edges, so a stopped clock left
       VDDA floating.
     - serious
     - sibra_header turns each switch on only after it senses the other
       gate high, from the one level RET.
     - wake bench stops CLK in retain; header bench rows header_overlap and
       header_float.
   * - DR6
     - Reset in retention switched both header gates at once.
     - moderate
     - Reset acts on RET only, through the non-overlapping drivers.
     - Logic bench ctrl_tb (RTL with the model as its array) asserts RST_N
       in retain and checks that RET clears at once and that the write
       after the release lands. The header bench runs the drivers.
   * - DR7
     - The first access after wake came at edge 3 and missed 60 ns.
     - serious
     - READY is registered high at edge 1 and the first access is taken at
       edge 2.
     - wake bench prints t_first_wlen_ns and the edge of the first WLEN
       (edge_first_wlen) beside t_wake_ns.
   * - DR8
     - VRET applied before VDD turns both headers on and forward-biases the
       retention header's source.
     - moderate
     - Supply order VDD first with RST_N low, then VRET; VRET removed before
       VDD.
     - ``make power-up`` ramps VRET before VDD on the schematic macro and
       prints the current drawn from VRET (doc/notes/power-up.rst, schematic:
       peak 41 uA at typ and 78 uA at fast, every cell held).
   * - DR9
     - Whole-macro runs overran CI.
     - serious
     - Long transients take a 1 ns maximum step, one thread and saved probes
       only; the wake bench preloads the pattern.
     - every bench prints cpu_s beside its figures.
   * - DR10
     - Two 5 fF MIMs did not fit the tile.
     - moderate
     - Plates side by side along the wordline. The first cut took 2 um
       plates (6.3 fF); FC1 below raised them to 2.8 um.
     - qcrit_retention row and offset sweep. The drawn tile is 10.08 x
       5.38 um (54.2 um2), the array 161.28 x 86.08 um
       (doc/notes/layout.rst).
   * - DR11
     - Precharged bitlines in retention draw 1.8 nA a cell at fast, 85 C.
     - moderate
     - Precharge is off while ISO is high, so the bitlines float in
       retention. FC2 below showed the premise false: the off precharge
       devices, the off VDD header and an open column gate still feed the
       floating bitlines from VDD.
     - leak bench on the macro's retention state (FC2).

Second review
-------------

Three more cases were worked through the plan. R2.1 and R2.3 were run on
the first cut. R2.2 was run once the controller went through the flow: the
routed controller missed it, and the fix below closes it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2.1
     - With CS and WE high at edge 1 of wake (or at the first edge after
       reset), a registered CS would write while READY is still low, and a
       user who waits for READY may have any address and data on the bus.
     - serious
     - EN and WEN are registered from CS AND NOT SLEEP AND the value of
       READY before the edge, so edge 1 takes no access. This was in the
       RTL before the case was run.
     - Logic bench ctrl_tb (RTL with the model): CS and WE high with
       another word and data at edge 1 and at the first edge after reset
       take no access, and the word reads back its old data at edge 2. Wake
       bench:
       a write of word 5 with inverse data at edge 1, every storage node
       checked after the read at edge 2.
   * - R2.2
     - The routed controller will have a clock tree that the WLEN replica
       does not copy. After an access, a cycle with CS low can still see the
       old EN for the tree delay plus clock-to-Q, so WLEN can pulse while the
       address moves.
     - serious
     - WLEN is clocked from CLK_WL, a leaf of the controller's clock tree
       (the port buffer is a tree sink with ``-no_insertion_delay``), and
       the macro benches run the routed netlist with the wiring capacitance
       of its SPEF.
     - Before the fix, the address and EN reached the routed controller's
       ports 0.70 ns after CLK at slow while WLEN rose 0.796 ns after CLK
       (doc/notes/controller-flow.rst). Now rows wlen_after_address (WLEN
       at least 50 ps after EN and the switching row lines; 299.39 ps at
       slow and 139.84 ps at fast with the wiring, ``signoff sim
       signoff/sibra.toml access``) and wlen_idle (WLEN at most 300 mV in
       the cycle without an access after an access, the address moving),
       at every corner in CI. Fixed.
   * - R2.3
     - read_mc judged only Q, so a weak cell that refuses a write, flips
       after SAE while the wordline stays high, or a half-selected neighbour
       that flips, all gave 0 errors.
     - serious
     - read_mc writes data opposite to the read into the cell under test and
       the other value into its half-selected neighbour, reads with Q
       holding the opposite data, and counts an error when either cell holds
       the wrong state after the wordline falls, in every cycle, and when
       SAE rises in a write.
     - read_mc, 30 mismatch samples at each of typ, slow, fast, sf and fs.

Review of the first cut
-----------------------

The first cut (the whole macro at transistor level, schematic) was read as
netlists and benches, and short runs were made of the bit cell with added
node capacitance and of the retention state. Its findings are FC1 to FC11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - FC1
     - The retention gain was 2.20 at fast, -40 C with 2 um plates, and
       1 to 1.5 fF of wiring on each storage node took it below 2.
     - serious
     - Plates of 2.8 um (11.8 fF). The tile grows to fit them.
     - qcrit_retention_gain on the extracted cell at every corner: 2.53 at
       fast, -40 C (``bash .ci/run`` on c27a2cf, extracted). Fixed.
   * - FC2
     - The leak bench held VDDA on an ideal 0.8 V source and floated the
       bitlines, so the VDD paths into the array in retention (off header,
       off precharge devices, sense amplifier pull-ups through an open
       column gate) were missed.
     - serious
     - Both column gates are off while ISO is high, and the leak bench holds
       the macro's own retention state.
     - leak_retention and leak_retention_hot on that state after a 1 s
       sleep, with every bitline and data line settled; own rows
       leak_retention_vdd and leak_retention_vret. The wake bench sleeps
       1 s before it wakes. Fixed, met at typ; the hot stretch goal stays
       unmet (signoff/pending, leak-hot-stretch). The long sleep found
       floating data lines opening the sense inverters
       (doc/notes/data-line-keeper.rst).
   * - FC3
     - No row checked that VDDA reaches VRET in retention, so a header that
       never switches passed every row.
     - serious
     - Own rows in the wake bench.
     - Rows wake_vdda_retention and wake_vdda_active at every corner.
       Fixed; the first run failed at slow (doc/notes/retention-rail-settle.rst).
   * - FC4
     - Nothing measured the time from the last wordline falling to the
       precharge turning on, which was tens of picoseconds at fast.
     - moderate
     - The precharge chain is lengthened.
     - Row precharge_after_wordline, at least 100 ps at every corner, with
       a 14-stage chain. Fixed.
   * - FC5
     - Every checkerboard word is 0x00 or 0xFF, so a swapped bit pair
       between slices passed every bench.
     - moderate
     - Words of distinct bits are written and read back.
     - 0xA5 and 0x5A written and read back in the power bench, counted in
       its errors. Fixed.
   * - FC6
     - tests/test_decks.py repeated signoff's rebuilt check for four
       generated files, and the macro decks ran to 2,000 lines.
     - moderate
     - A ``[[rebuilt]]`` entry for every committed generated file; typed
       preload and checks in include files under build/.
     - signoff's rebuilt check, 22 entries, the offset sweep's plot on the
       extracted cell among them. Fixed.
   * - FC7
     - The measurement code had no known-answer test through the offset
       sweep, never simulated the retention path in pytest, took the rate
       from -40 C only, mislabelled the nominal hold margin, and tested
       the log reader on made-up lines.
     - moderate
     - Known-answer RC cases, the worse temperature, a nominal or seed
       label, and real ngspice failure logs.
     - pytest. Fixed.
   * - FC8
     - The records missed rows met on the schematic only, described R2.2,
       DR2 and DR6 wrongly, kept project files in tests/fixtures, and
       lumped LU.b with the wide-line rules.
     - moderate
     - The records above and signoff/pending are corrected. LU.b has a
       'tool:' row and the project's own KLayout check; the wide-line
       rules keep a listed row because signoff's drc runs them.
     - Reading the records; ``make lub`` on the drawn array in CI. Fixed;
       LU.b and the wide-line rules stay listed (lub-rule, wide-line-rules).
   * - FC9
     - The controller's testbench is judged by two greps in the Makefile.
     - moderate
     - Command benches with no_corners for logic_bench and logic_reset.
     - Rows logic_reset (bench ctrl_reset, the reset test on the RTL and
       on the gate netlist in Icarus) and logic_bench (bench ctrl_tb, the
       RTL with the model as its array, 0 failures in 946 checks; the
       planted fault ready_early counts 6), both judged by signoff. The
       greps are gone. Fixed.
   * - FC10
     - CI ran 32 to 65 minutes on 8 cores, set by the pattern bench.
     - moderate
     - Shorter benches before new ones; each bench's CPU is recorded.
     - CI's own time, in the README. Open: ``bash .ci/run`` ran 44.5
       minutes on 9d4322c and 68 and 62 minutes on 7f5b901 and 9abaa8f, once the macro
       benches ran the routed controller (pattern 1880 to 2248 s a corner)
       and four planted faults ran (1084 s); 55 and 41 minutes on 1e3c240
       and d740516, with the faults on short benches (186 to 196 s) (DC3;
       signoff/pending, ci-time).
   * - FC11
     - No row held the read split at SAE, and a sense chain two stages
       short still leaves about 80 mV.
     - moderate
     - read_mc takes its wire loads from the drawn tile.
     - Row read_split: split at SAE at least 100 mV in every read_mc sample
       at every corner. Fixed.

Changes after the drawn core
----------------------------

Two changes to the architecture came from runs on the extracted array. The last column names
the runs that cover each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - With the drawn array, header_ir_drop read 20.6 to 24.1 mV at every
       corner (CI run of 7295e74). The header bench drives eight bitlines
       from ideal 0.1 ns sources that couple through 12 fF of bitline to
       VDDA; the macro's own writes dropped VDDA by 21.1 mV at fast with
       the 40 um header.
     - moderate
     - The VDD header is 60 um with its driver widened in step, and the
       row takes the drop over the macro's writes in the access deck.
       More decoupling was tried and dropped (doc/notes/vdda-write-drop.rst).
     - Row header_ir_drop, 15.9 mV at fast in the CI run of 7f5b901. The
       header rows and wake_vdda_retention (2.26 mV at slow) still hold.
   * - C2
     - R2.2 above: the routed controller's clock tree delays the address
       and EN against a WLEN replica clocked from the CLK pin.
     - serious
     - CLK_WL, a clock tree leaf, clocks the replica; the macro benches
       run the routed netlist with its SPEF wiring capacitance.
     - Rows wlen_after_address (139.8 ps at fast) and wlen_idle (3.0 mV),
       and every macro row again at every corner in the CI run of 7f5b901.
       The pattern runs grew to 1880 to 2248 s (FC10).

Review of the drawn core
------------------------

The drawn core (bit cell and array extracted, model, logic, flow and datasheet) was run
again in a clean clone and read as netlists, layout and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DC1
     - The power bench printed errors = 8 with the data inputs of slices 0
       and 1 swapped, while its row was met: no row judged the wrong bits
       of the power, access and leak benches.
     - serious
     - Own rows on every count of wrong bits that a bench prints, in the
       runs that the bench already makes.
     - Rows power_errors, access_errors, access_errors_1v08 and
       leak_errors. The planted fault slice_data_swap (slices 0 and 1 take
       each other's write data) fails power_errors with 8 bits at typ
       (``signoff sim`` on a patched copy). Fixed.
   * - DC2
     - The cell benches struck a tile extracted alone. In the array the
       plates of the next row sat 0.24 um away, and the centre tile of a
       3 x 3 block gave a retention gain of 2.34 at fast, -40 C against
       2.53 for the lone tile.
     - serious
     - The cell benches strike the centre tile of sibra_nbhd, a drawn
       3 x 3 block signed off with the array, with the neighbours at the
       data worst for the gain. The plates are centred in the tile's
       height and the MIM is 2.8 x 3.4 um, so the next row's plate is
       0.78 um away. The tile keeps its 10.08 x 5.38 um.
     - qcrit_retention_gain on the block at every corner and both
       temperatures: 2.667 worst, at fast, -40 C
       (doc/notes/retention-gain-neighbourhood.rst). Fixed.
   * - DC3
     - CI took 61 to 68 minutes. Two faults reran read_mc's 150 runs and
       the pattern runs set the length.
     - moderate
     - The read-path faults aim at the column bench (the read_mc deck at
       the nominal point, one run a corner) with its own rows; the pattern
       rows start first.
     - Rows column_errors and column_split; sae_in_write fails
       column_errors (4 bits) and sae_chain_short column_split (55.5 to
       79.0 mV) at every corner; the four faults took 186 to 196 s. CI
       took 55 minutes on 1e3c240 and 41 minutes on d740516 with the same
       benches, set both times by the pattern runs at the default tolerance
       (1764 to 2342 s); open while it is not under 45 minutes in every
       run (signoff/pending, ci-time). Each bench's CPU is in the README.
   * - DC4
     - With reltol = 2e-3 and trtol = 20 the pattern deck read a bit of Q0
       wrong, and nothing said why.
     - moderate
     - No race in the circuit: one 174 ps time step spanned the sense
       latch's decision of about 125 ps, and the step's solution went the
       wrong way. Every run whose steps over the decision are under 90 ps
       reads right, with 207 to 235 mV on the data lines at SAE.
     - doc/notes/sense-latch-tolerance.rst, with the runs at four
       tolerances at typ and three at fs. ``reltol=2e-3`` read 16 bits
       wrong at fs in the CI run of f740e89, by the same error: two steps
       of 94 and 143 ps over a decision of 149 ps. The pattern deck keeps
       the default tolerance (each decision in three or four steps of at
       most 72 ps at fs) with a 5 ns largest step; wake, power and leak
       keep the default tolerance, access and read_mc ``reltol=1e-4``.
   * - DC5
     - In retention VDD reaches the array along the bitlines through the
       off precharge devices and column gates, 327.8 nA at fast, 85 C
       against the 250 nA stretch row.
     - moderate
     - Planned: the periphery that touches the bitlines moves onto a
       switched supply, VDDP, with the wordlines clamped from the
       always-on domain.
     - Not built yet: leak_retention_hot stays unmet and listed
       (signoff/pending, leak-hot-stretch).
   * - DC6
     - Records: layout.rst called the array schematic in the macro
       benches, read_mc printed "figure source: schematic", and the
       wordline driver, bitline restore and header NAND comments gave
       wrong figures or reasons.
     - moderate
     - Each corrected. The wordline driver's and the precharge device's
       comments give the extracted array's 10 to 90% times at slow (218 to
       223 ps and 253 to 322 ps, ``signoff sim signoff/sibra.toml access
       --corner slow``).
     - Reading the records. Fixed.

Review of the SIBRA-64 plan
---------------------------

The plan of the 64 x 64 macro was reviewed before it was built. SIBRA-64 is now built at
transistor level with its pattern, power and logic benches (signoff/sibra64.toml); its
access, read_mc, wake, leak and model benches are not built yet (signoff/pending), so the
cases that need them are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RP1
     - A wordline open until CLK falls swings all 64 bitlines of a row
       fully, 525 to 600 uW against the 250 uW row.
     - serious
     - A self-timed wordline that falls after SAE in reads and after a
       write-tracking delay in writes, power measured by part.
     - cells/sibra64_wlen.sch stops WLEN five gates after SAE in a read and
       after a 16-stage chain in a write. The write_margin row of
       signoff/sibra64.toml measures every write of the pattern bench:
       787 ps at typ (``signoff sim signoff/sibra64.toml pattern --corner
       typ``, schematic periphery, reduced array). The power row reads
       505 uW at typ on the same netlists, 299 uW of it bitlines
       (doc/notes/sibra64-power.rst), and stands in signoff/pending; the
       split bitlines are not built yet.
   * - RP2
     - The CPU table did not add up: the sibra64 benches by device count
       and sibra's measured benches overran CI.
     - serious
     - Budgets from device count times iterations, the reduced array,
       faults off read_mc, sibra's pattern made cheaper first, pattern
       rows first in the locked files.
     - For sibra: faults on the column and power benches, the pattern
       rows first (CI time in the README). For SIBRA-64 the pattern and
       power benches are measured with their device count and iterations
       (doc/notes/sibra64-bench-cpu.rst); the other benches are not built.
   * - RP3
     - A load cell with its VDDA wiring alone puts 41 pF on VDDA against
       93 pF for the whole array, so a header sized on it settles late.
     - serious
     - Load cells keep the pull-up and node capacitance of the side that
       stores one; the header bench holds the whole array's load.
     - sibra/reduced.py keeps the pull-up, node and MIM capacitor of the
       side that stores one in every load, lumped or not
       (tests/test_reduced.py, doc/notes/sibra64-reduced-array.rst). Not
       built yet: the reduced-against-whole comparison, the header run on
       93 pF and the leak and wake error rows of sibra64.
   * - RP4
     - At sleep entry VDDA gives 2.9 pC (sibra) and 46 pC (sibra64) into
       VRET, so a row that VRET never sinks would fail.
     - moderate
     - The VRET row is judged over the settled window; the entry charge is
       stated in the port table.
     - Not built yet: comes with the VDDP stage.
   * - RP5
     - With the output latch on VDDP, Q would decay in sleep.
     - moderate
     - The output latch and the Q drivers stay on VDD, and the sense
       amplifier's outputs are gated by ISO.
     - Not built yet: a wake-bench check that Q holds, with the VDDP
       stage.

Review of the SIBRA-64 first cut
--------------------------------

The first cut of SIBRA-64 (one wordline a row, a self-timed WLEN) was read as netlists and
run on short decks of the reduced array and once on the whole 64 x 64 array. Its findings
are S1 to S6, and S7 came later from the power bench. The rows named below are those of
signoff/sibra64.toml, run by ``signoff sim signoff/sibra64.toml pattern`` or ``power`` at
each corner on the schematic periphery and the reduced array; the figures are in the
README's SIBRA-64 table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The wordline stayed above VDD/2 for 1.37 to 2.19 ns after SAE, through an
       eleven-gate path from SAE, so the 56 half-selected columns swung 0.67 to
       0.84 V.
     - serious
     - A wordline per word, gated at its last stage: WLEN reaches it through
       three gates (the word's AND, the local NAND2 and its driver). One stop
       latch, set by the SAE chain's request, ends WLEN and raises SAE through a
       matching chain, so SAE keeps its own width.
     - Rows wl_after_sae (at most 200 ps from SAE to the local wordline below
       VDD/2, every read) and split_at_sae (at least 100 mV, every read) at
       every corner of the pattern bench.
   * - S2
     - Split bitlines save only about 28%, because a half-selected column loses
       a charge set by its cell current and the wordline's open time.
     - serious
     - Eight local wordlines a row, each on the eight cells of one word; no
       column is half-selected.
     - The power row at typ by part (doc/notes/sibra64-power.rst): bitlines
       299.4 to 47.2 uW, macro 505.1 to 244.8 uW on the row-63 bench of that
       time (S7).
   * - S3
     - Parts other than the bitlines took 205 uW, PRE_N alone about 31 uW.
     - moderate
     - A precharge line for each column select, so an access switches 24
       precharge gates; precharge devices half as wide. The controller's clock
       is not gated: in the power bench every cycle is an access, only the three
       sequencer flip-flops hold, and a clock gate for them would save about
       0.24 uW (doc/notes/sibra64-power.rst).
     - The power bench by part: timing chains 68.1 to 52.7 uW, controller and
       clock 89.3 to 89.2 uW.
   * - S4
     - The pattern cost 1,200 iterations a cycle under trtol = 3, set for every
       SIBRA-64 bench after one time-step failure at the falling WLEN.
     - serious
     - The rebuilt wordline path, and local gates of the rows that no bench
       accesses kept as their loads on the CW and row select lines, built by
       sibra/reduced.py; in the pattern the decoder's quiet rows too. The
       failure came from one long step into a fast edge, after which every
       shorter Newton attempt started from a diverged point. With a largest
       step of 1 ns every SIBRA-64 bench runs at the default tolerance.
     - The CPU table of doc/notes/sibra64-bench-cpu.rst, by bench and corner,
       with the failing run and the hand runs of the cause.
   * - S5
     - In an idle cycle EN fell only 96 ps before the replica clock at fast,
       and SIBRA-64 had no row on it.
     - moderate
     - The same rows as sibra; the replica is twelve stages. The first runs of the
       rebuilt path gave -33 to -69 ps on wlen_after_address, because the
       select of the row left behind fell after WLEN rose; the decoder is now
       sized for both edges with every address bit moving
       (doc/notes/sibra64-wordline-per-word.rst).
     - Rows wlen_after_address (at least 50 ps from the later of EN and the
       switching row and column selects to WLEN) and wlen_idle (WLEN at most
       300 mV in an idle cycle after an access, address moving) at every corner
       of the pattern bench, which now holds two such idle cycles.
   * - S6
     - Load cells tied the inner node of the BL side to VSS, so a load row whose
       wordline rose overstated the swing of its columns by a third.
     - moderate
     - With a wordline per word no load ever sees its wordline rise, and every
       load is lumped by column with its access gates on VSS.
     - Row cell_errors (every whole cell, the unaccessed words of row 63 among
       them, holds its data after every access). The reduced-against-whole
       comparison is not built yet (signoff/pending, sibra64-reduced-check).
   * - S7
     - The power bench held every access in row 63, so the decoder never
       switched; moving rows drew 303.3 uW.
     - serious
     - Smallest decoder holding the rows, replica twelve stages: 281.1 uW, row
       still listed in signoff/pending.
     - Power row, rows moving every cycle.
