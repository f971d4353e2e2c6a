# SIBRA build and checks

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= typ
MODE ?= retention
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells ctrl benches typed qcrit offset-sweep rate snm header leak pattern wake access power ctrl-tb test signoff check model-check clean

all: cells ctrl benches typed

# Netlist the leaf cells
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@

# Synthesise the controller and turn its gates into SPICE
ctrl: build/ctrl/sibra_ctrl.spice

build/ctrl/sibra_ctrl_gates.v: rtl/sibra_ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

build/ctrl/sibra_ctrl.spice: build/ctrl/sibra_ctrl_gates.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $@

# Critical charge, offset sweep and rate estimate
qcrit: build/cells/sibra_bitcell.spice
	$(PYTHON) -m sibra.qcrit --mode $(MODE) --corner $(CORNER)

offset-sweep: build/cells/sibra_bitcell.spice
	$(PYTHON) -m sibra.offset --corner $(CORNER) --plot doc/plots/offset_sweep.png

build/qcrit/retention-slow/result.json: build/cells/sibra_bitcell.spice sibra/qcrit.py
	$(PYTHON) -m sibra.qcrit --mode retention --corner slow

rate: $(if $(QC_FC),,build/qcrit/retention-slow/result.json)
	$(PYTHON) -m sibra.rate --area-um2 $(AREA_UM2) --depth-um $(DEPTH_UM) $(if $(QC_FC),--qc-fc $(QC_FC),--from build/qcrit/retention-slow/result.json)

# Hold noise margin, header and leakage
snm: build/cells/sibra_bitcell.spice
	$(PYTHON) -m sibra.snm --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

header: cells
	signoff sim signoff/sibra.toml header --corner $(CORNER)

# Whole-macro benches: the decks and their preload and check lists
benches:
	$(PYTHON) scripts/type_benches.py --out build/benches --includes build/benches

leak pattern wake access power: all
	signoff sim signoff/sibra.toml $@ --corner $(CORNER)

# Generated sources as committed, built again for comparison
typed:
	@mkdir -p build/typed/cells build/typed/spice
	$(PYTHON) scripts/type_rowcells.py build/typed/cells
	$(PYTHON) scripts/type_colcells.py build/typed/cells
	$(PYTHON) scripts/type_header.py build/typed/cells/sibra_header.sch
	$(PYTHON) scripts/gen_array.py --out build/typed/spice/sibra_array.sp

# Controller sequence testbench on the RTL
ctrl-tb: rtl/sibra_ctrl.sv tests/cases/ctrl/sibra_ctrl_tb.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/sibra_ctrl_tb rtl/sibra_ctrl.sv tests/cases/ctrl/sibra_ctrl_tb.sv
	vvp -n build/ctrl/sibra_ctrl_tb | tee build/ctrl/sibra_ctrl_tb.log
	grep -qx 'failures = 0' build/ctrl/sibra_ctrl_tb.log
	grep -qx 'unknown_outputs = 0' build/ctrl/sibra_ctrl_tb.log

# Measurement code tests
test: build/cells/sibra_bitcell.spice
	$(PYTHON) -m pytest -q tests

# Sign-off on every configuration, then the open items
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all ctrl-tb test signoff

model-check:
	@echo "model-check: the real-number model of SIBRA is not built yet, so there is nothing to compare"
	@exit 1

clean:
	rm -rf build
