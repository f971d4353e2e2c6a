# SIBRA build and checks

SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CORNER ?= typ
MODE ?= retention
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: read-plot all cells layout plots doc-plots leak-array-preload benches typed ctrl ctrl64 qcrit offset-sweep rate snm header leak pattern wake access power power-up lub test-cases ctrl-tb test signoff check model-check crossings clean

all: cells ctrl layout plots leak-array-preload benches typed test-cases

# Netlist the leaf cells
# xschem writes a top cell's .subckt line, its continuation lines and .ends as comments, so
# they are uncommented here to make each netlist a subcircuit.
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*+ /+ /; s/^\*\*\.ends/.ends/' $@

# Draw the bit cell, the array and the 3 x 3 block that the cell benches strike, in Magic
LAYOUTS := build/layout/sibra_bitcell.gds build/layout/sibra_array.gds build/layout/sibra_nbhd.gds
CELL_EXTRACTED := build/extracted/sibra_bitcell.spice build/extracted/sibra_nbhd.spice

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/sibra_tile.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< $*.gds < /dev/null > $*.log 2>&1
	@grep '^sibra_' build/layout/$*.log
	@test -s $@

# Plot both layouts and the offset sweep at typ, then copy the plots into the documents
PLOTS := build/plots/sibra_tile.png build/plots/sibra_array.png build/plots/offset_sweep.png

plots: $(PLOTS)

build/plots/sibra_tile.png: build/layout/sibra_bitcell.gds scripts/plot_layout.py
	@mkdir -p build/plots
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

build/plots/sibra_array.png: build/layout/sibra_array.gds scripts/plot_layout.py
	@mkdir -p build/plots
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

build/plots/offset_sweep.png: $(CELL_EXTRACTED) sibra/offset.py sibra/qcrit.py sibra/netlist.py
	@mkdir -p build/plots
	$(PYTHON) -m sibra.offset --corner typ --netlist $(CELL_EXTRACTED) --folder build/offset/plot-typ --plot $@

doc-plots: $(PLOTS)
	cp $(PLOTS) doc/plots/

# Checkerboard preload of the array leakage bench
leak-array-preload: build/benches/checkerboard_ic.sp

build/benches/checkerboard_ic.sp: scripts/type_checkerboard.py scripts/type_benches.py
	$(PYTHON) scripts/type_checkerboard.py --out $@

# Build the controllers: their synthesised gates for the reset test, their routed netlists for the macro benches
ctrl: build/ctrl/sibra_ctrl_gates.v build/ctrl/sibra_ctrl_routed.spice ctrl64

ctrl64: build/ctrl/sibra64_ctrl_gates.v build/ctrl/sibra64_ctrl_routed.spice

build/ctrl/sibra_ctrl_gates.v: rtl/sibra_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

build/ctrl/sibra64_ctrl_gates.v: rtl/sibra_ctrl.sv rtl/sibra64_ctrl.sv scripts/synth_ctrl.tcl
	CTRL_TOP=sibra64_ctrl yosys -q -c scripts/synth_ctrl.tcl

# Place and route the controller and turn its final netlist into SPICE for the macro benches
# The final netlist holds the clock tree and the flow's buffers. The flow writes it without
# filler, tap and decap cells, which have supply pins alone. Each net's wiring capacitance from
# the SPEF is lumped to VSS; its wire resistance, about 40 ohm a segment, is left out.
# The port order is the one that spice/sibra_macro.sp connects.
CTRL_PORTS := CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP AR1 AR2 AR3 AR4 EN COL0 COL1 \
  DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 WEN ISO RET READY CLK_WL
FLOW_INPUTS := rtl/sibra_ctrl.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sh)

build/ctrl/sibra_ctrl_routed.v: $(FLOW_INPUTS) flow/sibra_ctrl.sdc
	bash flow/run_flow.sh sibra_ctrl
	@mkdir -p build/ctrl
	cp build/flow/results/ihp-sg13g2/sibra_ctrl/base/6_final.v $@
	cp build/flow/results/ihp-sg13g2/sibra_ctrl/base/6_final.spef build/ctrl/sibra_ctrl_routed.spef

build/ctrl/sibra_ctrl_routed.spice: build/ctrl/sibra_ctrl_routed.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --ports "$(CTRL_PORTS)" --spef build/ctrl/sibra_ctrl_routed.spef $< $@

# The SIBRA-64 controller the same way, into a flow folder of its own
CTRL64_PORTS := CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP AR3 AR4 AR5 AR6 AR7 AR8 EN \
  COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 DW0 DW1 DW2 DW3 DW4 DW5 DW6 DW7 WEN ISO RET READY CLK_WL

build/ctrl/sibra64_ctrl_routed.v: $(FLOW_INPUTS) rtl/sibra64_ctrl.sv flow/sibra64_ctrl.sdc
	bash flow/run_flow.sh sibra64_ctrl
	@mkdir -p build/ctrl
	cp build/flow-sibra64/results/ihp-sg13g2/sibra64_ctrl/base/6_final.v $@
	cp build/flow-sibra64/results/ihp-sg13g2/sibra64_ctrl/base/6_final.spef build/ctrl/sibra64_ctrl_routed.spef

build/ctrl/sibra64_ctrl_routed.spice: build/ctrl/sibra64_ctrl_routed.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py --ports "$(CTRL64_PORTS)" --spef build/ctrl/sibra64_ctrl_routed.spef $< $@

# Critical charge, offset sweep and rate estimate, on the centre tile of the drawn 3 x 3 block
qcrit: $(CELL_EXTRACTED)
	$(PYTHON) -m sibra.qcrit --mode $(MODE) --corner $(CORNER) --netlist $(CELL_EXTRACTED)

# The drawn cell and block as signoff extracts them, the netlists that the cell rows simulate
build/extracted/sibra_bitcell.spice: build/cells/sibra_bitcell.spice build/layout/sibra_bitcell.gds
	signoff extract signoff/sibra_array.toml sibra_bitcell

build/extracted/sibra_nbhd.spice: build/cells/sibra_bitcell.spice spice/sibra_nbhd.sp build/layout/sibra_nbhd.gds
	signoff extract signoff/sibra_array.toml sibra_nbhd

offset-sweep: $(CELL_EXTRACTED)
	@mkdir -p build/plots
	$(PYTHON) -m sibra.offset --corner $(CORNER) --netlist $(CELL_EXTRACTED) --plot build/plots/offset_sweep-$(CORNER).png

# The rate takes the worse critical charge of the two temperatures of its corner
RATE_CORNER ?= slow
RATE_TEMPS := -40 85
RATE_RESULTS := $(foreach temp,$(RATE_TEMPS),build/qcrit/retention-$(RATE_CORNER)-$(temp)C/result.json)

build/qcrit/retention-$(RATE_CORNER)-%C/result.json: $(CELL_EXTRACTED) sibra/qcrit.py
	$(PYTHON) -m sibra.qcrit --mode retention --corner $(RATE_CORNER) --temp $* --netlist $(CELL_EXTRACTED)

rate: $(if $(QC_FC),,$(RATE_RESULTS))
	$(PYTHON) -m sibra.rate --area-um2 $(AREA_UM2) --depth-um $(DEPTH_UM) $(if $(QC_FC),--qc-fc $(QC_FC),$(addprefix --from ,$(RATE_RESULTS)))

# Hold noise margin, header and leakage
snm: build/cells/sibra_bitcell.spice
	$(PYTHON) -m sibra.snm --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

header: cells
	signoff sim signoff/sibra.toml header --corner $(CORNER)

# Whole-macro benches: the decks and their preload and check lists
benches: build/benches/sibra64_array_reduced.sp build/benches/sibra64_wordlines_reduced.sp
	$(PYTHON) scripts/type_benches.py --out build/benches --includes build/benches
	$(PYTHON) scripts/type_benches64.py --out build/benches --includes build/benches

# SIBRA-64 reduced array from the schematic netlists, for running its decks by hand; the
# signoff benches build their own from the netlists that signoff hands them
build/benches/sibra64_array_reduced.sp: sibra/reduced.py spice/sibra64_array.sp build/extracted/sibra_bitcell.spice
	@mkdir -p $(@D)
	$(PYTHON) -m sibra.reduced --out $@ build/extracted/sibra_bitcell.spice spice/sibra64_array.sp

# SIBRA-64 reduced wordline bank, likewise
build/benches/sibra64_wordlines_reduced.sp: sibra/reduced.py spice/sibra64_wordlines.sp build/cells/sibra64_lwl.spice
	@mkdir -p $(@D)
	$(PYTHON) -m sibra.reduced --wordlines --out $@ build/cells/sibra64_lwl.spice spice/sibra64_wordlines.sp

# SIBRA-64 row decoder and wordline bank as the pattern bench reduces them, likewise
build/benches/sibra64_rowdec_reduced.sp: sibra/reduced.py spice/sibra64_rowdec.sp build/cells/sibra64_nand3.spice
	@mkdir -p $(@D)
	$(PYTHON) -m sibra.reduced --decoder --out $@ build/cells/sibra64_nand3.spice spice/sibra64_rowdec.sp

build/benches/sibra64_wordlines_quiet_reduced.sp: sibra/reduced.py spice/sibra64_wordlines.sp build/cells/sibra64_lwl.spice
	@mkdir -p $(@D)
	$(PYTHON) -m sibra.reduced --wordlines --no-select-loads --out $@ build/cells/sibra64_lwl.spice spice/sibra64_wordlines.sp

leak pattern wake access power: all
	signoff sim signoff/sibra.toml $@ --corner $(CORNER)

# Supply order: VRET ramped before VDD on the whole macro
build/benches/power_up_cells.sp: scripts/type_power_up.py
	$(PYTHON) scripts/type_power_up.py $@

power-up: all build/benches/power_up_cells.sp
	$(PYTHON) -m sibra.power_up --corner $(CORNER)

# Substrate tie reach of every N+ area on the drawn array
LUB_GDS ?= build/layout/sibra_array.gds

lub:
	@test -n "$(PYTHON_EXE)" || { echo "lub: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) scripts/check_lub.py $(LUB_GDS)

# Generated sources as committed, built again for comparison
typed:
	@mkdir -p build/typed/cells build/typed/spice
	$(PYTHON) scripts/type_rowcells.py build/typed/cells
	$(PYTHON) scripts/type_colcells.py build/typed/cells
	$(PYTHON) scripts/type_header.py build/typed/cells/sibra_header.sch
	$(PYTHON) scripts/gen_array.py --out build/typed/spice/sibra_array.sp
	$(PYTHON) scripts/gen_array.py --rows 3 --columns 3 --name sibra_nbhd --out build/typed/spice/sibra_nbhd.sp
	$(PYTHON) scripts/type_cells64.py build/typed/cells
	$(PYTHON) scripts/type_header.py build/typed/cells/sibra64_header.sch sibra64
	$(PYTHON) scripts/type_rowdec64.py --out build/typed/spice
	$(PYTHON) scripts/gen_array.py --rows 64 --columns 64 --words 8 --name sibra64_array --out build/typed/spice/sibra64_array.sp

# Controller logic bench around the model, judged by the row logic_bench
ctrl-tb:
	signoff sim signoff/sibra.toml ctrl_tb --out build/signoff/sim-ctrl_tb

NGSPICE_CASES := $(patsubst tests/cases/%.sp,build/test-cases/%.log,$(wildcard tests/cases/ngspice/*.sp)) build/test-cases/qcrit/qcrit_step.log

# Logs of real ngspice runs for the log reader's tests, built again for comparison with the
# copies in tests/cases. Some of these decks fail on purpose, so the exit code of ngspice is
# not checked here.
test-cases: $(NGSPICE_CASES)

define NGSPICE_LOG
@mkdir -p $(@D)
cd tests/cases/$(notdir $(@D)) && { echo "* ngspice log made by make test-cases: ngspice -b $*.sp in tests/cases/$(notdir $(@D))"; \
  ngspice -b $*.sp 2>&1 || true; } > $(CURDIR)/$@
endef

build/test-cases/ngspice/%.log: tests/cases/ngspice/%.sp
	$(NGSPICE_LOG)

build/test-cases/qcrit/%.log: tests/cases/qcrit/%.sp tests/cases/qcrit/rc_header.spice tests/cases/qcrit/rc_threshold_cell.spice
	$(NGSPICE_LOG)

# Measurement code tests
test: build/cells/sibra_bitcell.spice
	$(PYTHON) -m pytest -q tests

# Sign-off on every configuration side by side, each into its own log, then the open items
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/signoff-logs
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-logs/$$name.rc; \
	  echo "== signoff run $$config started"; \
	  ( signoff run $$config > build/signoff-logs/$$name.log 2>&1; echo $$? > build/signoff-logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff-logs/$$name.log; \
	  test "$$(cat build/signoff-logs/$$name.rc 2>/dev/null)" = 0 || { echo "== $$config did not pass"; status=1; }; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all lub ctrl-tb test signoff

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := qcrit_active qcrit_retention snm header leak read_mc wake access
CROSSING_CORNERS := ff_hot_low ss_high_passives

crossings: all
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim -j 2 --out build/crossings/$$bench-$$corner benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	  tail -n 25 build/crossings/$$bench-$$corner.log; \
	done; done; exit $$status

clean:
	rm -rf build

# Sequencer against the RTL of 7295e74, by lockstep simulation and by proof
EQUIV_BASE := 7295e74
EQUIV_CYCLES := 500000

.PHONY: ctrl-equiv ctrl-reset

build/ctrl/equiv/sibra_ctrl_old.sv:
	@mkdir -p $(@D)
	git show $(EQUIV_BASE):rtl/sibra_ctrl.sv | sed 's/^module sibra_ctrl (/module sibra_ctrl_old (/' > $@.tmp
	grep -q '^module sibra_ctrl_old (' $@.tmp
	mv $@.tmp $@

ctrl-equiv: build/ctrl/equiv/sibra_ctrl_old.sv rtl/sibra_ctrl.sv tests/cases/ctrl/sibra_ctrl_lockstep_tb.sv
	@set -o pipefail; for settle in 1 2; do \
	  echo "== lockstep, SETTLE_CYCLES = $$settle"; \
	  iverilog -g2012 -P sibra_ctrl_lockstep_tb.SETTLE_CYCLES=$$settle -P sibra_ctrl_lockstep_tb.CYCLES=$(EQUIV_CYCLES) \
	    -o build/ctrl/equiv/lockstep_$$settle build/ctrl/equiv/sibra_ctrl_old.sv rtl/sibra_ctrl.sv tests/cases/ctrl/sibra_ctrl_lockstep_tb.sv || exit 1; \
	  vvp -n build/ctrl/equiv/lockstep_$$settle | tee build/ctrl/equiv/lockstep_$$settle.log || exit 1; \
	  grep -qx 'mismatches = 0' build/ctrl/equiv/lockstep_$$settle.log || exit 1; \
	done
	@echo "== proof, SETTLE_CYCLES = 1"
	sby -f -d build/ctrl/equiv/proof tests/cases/ctrl/sibra_ctrl_equiv.sby
	grep -q 'DONE (PASS' build/ctrl/equiv/proof/logfile.txt

# Reset test of the RTL and the gate netlist
ctrl-reset: build/ctrl/sibra_ctrl_gates.v benches/ctrl_reset.sv benches/ctrl_reset.py
	@mkdir -p build/ctrl/reset
	set -o pipefail; $(PYTHON) benches/ctrl_reset.py --out build/ctrl/reset | tee build/ctrl/reset/ctrl_reset.log
	grep -qx 'unknown_outputs = 0' build/ctrl/reset/ctrl_reset.log

# Read of word 31 at typ for the datasheet: the access bench's rising read at edge 8 (170 ns)
read-plot: all
	signoff sim signoff/sibra.toml access --corner typ --out build/signoff/read-plot
	@mkdir -p build/plots
	$(PYTHON) scripts/plot_read.py build/signoff/read-plot/spec/access/typ/access_wave.txt build/plots/read_typ.png \
	  --start-ns 169 --stop-ns 174 --title "read of word 31 after word 30 read 0x00, typ, 1.2 V, 27 C"
	cp build/plots/read_typ.png doc/plots/read_typ.png

# Controller through the stock OpenROAD flow, timed at slow and fast
.PHONY: flow

flow:
	bash flow/run_flow.sh

# Real-number model: block runs at typ, the model in Icarus and the transistor access deck
.PHONY: model-check strikes

MODEL_RUN ?= build/signoff/sim-model/spec/model/typ

model-check: all
	signoff sim signoff/sibra.toml model --corner typ --out build/signoff/sim-model

# Checkerboard and its inverse over every word of SIBRA-64, on the model with the logic bench's parameters
.PHONY: model-pattern

MODEL_PATTERN_SOURCES := rtl/sibra_ctrl.sv rtl/sibra64_ctrl.sv model/sibra_core.sv model/sibra_model.sv model/pattern_tb.sv

model-pattern: $(MODEL_PATTERN_SOURCES) benches/ctrl_tb_parameters.svh
	@mkdir -p build/model-pattern
	iverilog -g2012 -I benches -s pattern_tb -P pattern_tb.ROW_BITS=6 -P pattern_tb.COLUMN_BITS=3 \
	  -o build/model-pattern/pattern_tb.vvp $(MODEL_PATTERN_SOURCES)
	set -o pipefail; vvp -n build/model-pattern/pattern_tb.vvp | tee build/model-pattern/pattern_tb.log
	grep -qx 'errors = 0' build/model-pattern/pattern_tb.log

# Strike campaign on the parameters of one model run, outside CI
strikes:
	$(PYTHON) -m sibra.strikes --run $(MODEL_RUN)
