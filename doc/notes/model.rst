Real-number model
=================

The model is SystemVerilog that Icarus runs with ``-g2012``. Its top,
``sibra_model`` in model/sibra_model.sv, has the macro's ports (CLK, RST_N,
CS, WE, A[4:0], D[7:0], SLEEP, Q[7:0], READY) and holds the controller RTL,
rtl/sibra_ctrl.sv as it stands, beside the core model ``sibra_core`` in
model/sibra_core.sv. The core takes the controller's outputs (CLK, AR[4:1],
EN, COL[1:0], DW[7:0], WEN, ISO, RET) and drives Q[7:0]. Every figure of the
core is a ``parameter real``, so one compiled model serves every corner.

Operation
---------

The controller registers the inputs, so the model's cycles are those of the
transistors. WLEN rises ``T_WLEN_NS`` after CLK when EN is set and falls with
CLK. The row's wordline follows ``T_WL_NS`` later and falls with WLEN. A write
stores DW in the selected column of each bit pair as the wordline opens. A
read drives Q as described below, and Q holds its value through writes and
idle cycles until the next read. Q is unknown until the first read, as the
output latch is after power-up.

RET switches the array rail (``vdda``) between ``VDD_V`` and ``VRET_V`` and
the data is kept in retention. The controller holds EN low there, and the
core reports an error if a wordline ever opens on the retention rail.
Only the retention leakage is modelled. ``i_array_nA`` is 256 times
``I_LEAK_CELL_PA`` while RET is high.

Read access
-----------

The sense chain starts at WLEN in parallel with the wordline, so the read
access is

    t_access = T_WLEN + max(T_WL + C_BL x V_SPLIT / I_READ, T_SAE) + T_SENSE + T_OUT

with ``T_WLEN`` counted from CLK and ``T_WL`` and ``T_SAE`` counted from
WLEN. Note that the two paths are never added (design review DR2). The sense
amplifier and the output stage have their own figures for Q rising and
falling, and the model applies those of the edge that Q makes.
``C_BL`` holds the bitline, the column mux, the data line and the sense
amplifier's input.

Parameters
----------

``make model-check`` runs ``signoff sim signoff/sibra.toml model --corner typ
--out build/signoff/sim-model``. The bench (``python3 -m sibra.model``)
builds short block decks from the corner's header and the extracted bit cell
and array that signoff gives it, and derives each parameter from its own
block. It never uses the whole-macro access time that the model is compared
with. The decks, logs and model_parameters.json of a run are in
build/signoff/sim-model/spec/model/typ/.

.. list-table::
   :header-rows: 1
   :widths: 22 50 14

   * - parameter
     - block run
     - typ
   * - ``T_WLEN_NS``
     - the routed controller with its clock tree
       (build/ctrl/sibra_ctrl_routed.spice) and sibra_wlen on its clock leaf
       CLK_WL, WLEN loaded by the decoder, the SAE chain, the eight
       write-enable gates and its wire; CLK 50% at the pin to WLEN 50% on a
       read that follows a read
     - 0.669 ns
   * - ``T_WL_NS``
     - sibra_rowdec with the extracted array on its wordlines, WLEN with the
       edge of the block above (155 ps); WLEN 50% to WL15 50%
     - 0.294 ns
   * - ``C_BL_FF``
     - the extracted array with one bit slice, precharge off, column 15
       selected; a 20 uA test current drawn from BL15 and the time for the
       data-line split to reach 100 mV
     - 46.2 fF
   * - ``I_READ_UA``
     - one extracted cell with its wordline at VDD and its bitlines held at
       VDD, the smaller current of the two sides
     - 53.7 uA
   * - ``V_SPLIT_V``
     - the split that the sense amplifier is timed for at slow (a design
       figure, not measured)
     - 0.1 V
   * - ``T_SAE_NS``
     - sibra_sadly loaded by eight sense amplifiers and the SAE wire; WLEN
       50% to SAE 50%
     - 0.521 ns
   * - ``T_SENSE_RISE_NS``, ``T_SENSE_FALL_NS``
     - the same deck with the data lines split by 100 mV; SAE 50% to the
       output latch (hold_n) 50%
     - 0.327, 0.284 ns
   * - ``T_OUT_RISE_NS``, ``T_OUT_FALL_NS``
     - the same deck; hold_n 50% to Q 50% into 10 fF
     - 0.061, 0.079 ns
   * - ``I_LEAK_CELL_PA``
     - one extracted cell storing one and one storing zero at 0.8 V, wordline
       low, bitlines held at 0.8 V; the mean of all current into them
     - 9.11 pA
   * - ``QCRIT_<PHASE>_<CASE>_FC``
     - the bisection of sibra/qcrit.py on the extracted cell, four cases in
       each of four phases (table below)
     - 14.6 to 29.7 fC

At typ the bitline path reaches the 100 mV split 0.380 ns after WLEN, before
SAE at 0.521 ns, so the SAE path sets the read access.

Critical charge and strikes
---------------------------

The core keeps one critical charge for each storage node (q, qb), stored
level and phase, 16 in all. Each comes from a 200 ps triangular pulse into
the off drain, bisected as in the qcrit benches.

.. list-table::
   :header-rows: 1
   :widths: 14 54 16 16

   * - phase
     - cell in the block run
     - worst, typ
     - case
   * - idle
     - wordline low, bitlines held at VDD through 100 ohm
     - 23.6 fC
     - q1, qb1
   * - read
     - wordline rising to VDD as the strike starts, bitlines floating from
       VDD on ``C_BL`` (46.2 fF)
     - 17.7 fC
     - q1, qb1
   * - half
     - the same on the bitline alone (27.3 fF, the unselected column of the
       same block run)
     - 18.1 fC
     - q1, qb1
   * - retention
     - 0.8 V rail, wordline low, bitlines floating on 25 fF
     - 14.6 fC
     - q1, qb1

The other case of each phase, the node that holds zero (q0, qb0), gave 29.67 fC idle,
27.44 fC in a read and half-selected, and 15.93 fC in retention. The same 16 figures came out
of the model bench in ``bash .ci/run`` on 7f5b901 (typ, extracted cell), which
doc/datasheet.md gives as a table.

The read phase strikes the cell as its wordline opens, when the bitlines are
still at VDD and the read disturbs it most. A cell in the selected column of
a read is in the read phase. A cell in the other column of a read or a write
has floating bitlines and no data line, so it takes the half-select figures.
A cell that is being written keeps the driver's data whatever the charge,
because the write driver holds its bitline until the wordline falls.

The task ``sibra_core.strike(row, column, side, charge_fc, at_ns, flipped,
phase)`` waits until ``at_ns``, finds the cell's phase and the level of the
struck node then, and flips the cell when the charge exceeds that critical
charge. The campaign that uses it is described in model-strikes.rst.

Results at typ
--------------

The run was ``make model-check`` at commit 4fb5745. The transistor figures
come from the schematic periphery, the controller's kit cells and the
extracted array (access) or the extracted array alone (leakage). The model
figures come from Icarus with the parameters of the same run.

===============================  ===========  ============  ========
figure                           model        transistors   error
===============================  ===========  ============  ========
read access, t_access            1.378 ns     1.367 ns      0.77%
read access, Q rising            1.378 ns
read access, Q falling           1.353 ns
critical charge, idle            23.62 fC     23.62 fC
critical charge, read            17.72 fC     17.72 fC
critical charge, half-selected   18.05 fC     18.05 fC
critical charge, retention       14.55 fC     14.55 fC
array retention leakage          2.331 nA     2.331 nA      0.0007%
===============================  ===========  ============  ========

The row model_access (at most 15%) reads ``model.access_err_pct`` and is
met. The model's critical charges are bisected through the strike task in
model/strike_tb.sv, so they check that each phase and case finds its own
figure. The leakage compares 256 single-cell figures with the whole extracted
array in the same state.

The run took 392 s of CPU on one thread: 39 s of block decks, 22 s of
critical-charge bisections, 330 s for the transistor access deck, and under
a second in Icarus. Two earlier runs of the bench took 339 and 359 s, with
another job loading the same machine.

Once WLEN was clocked from the controller's clock tree
(doc/notes/wlen-clock-leaf.rst), ``signoff sim signoff/sibra.toml model
--corner typ --out build/signoff/sim-model-typ`` gave ``T_WLEN_NS`` =
0.669 ns and a read access of 1.577 ns in the model against 1.561 ns in the
transistors, an error of 1.055%, in 361 s of CPU. The other parameters
and the critical charges did not change.

Limits
------

The model does not time writes, the precharge or the header's settling, and
gives no active leakage. Its sense time does not shorten when SAE fires on a
split larger than 100 mV, as it does at typ, so it can read long there. The
critical charges of the read and half-select phases hold for a strike as the
wordline opens and are applied over the whole wordline pulse, which is
pessimistic later in the pulse.

The block runs strike the extracted tile alone, while the rows qcrit_active and
qcrit_retention strike the centre tile of the extracted 3 x 3 block
(doc/notes/retention-gain-neighbourhood.rst). The read and half-select phases open one
wordline, which the block's three rows would need as separate sources, so the model keeps the
lone tile. With the centred plates, ``signoff sim signoff/sibra.toml model --corner typ`` gave
16.65 fC in retention on the lone tile at 27 C, and the qcrit_retention bench 17.39 fC at
-40 C and 17.28 fC at 85 C on the block at typ, so the model's retention figure is the lower one.
