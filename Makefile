# nowell-rail: build and test targets; everything generated goes under build/
NGSPICE   ?= ngspice
VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
MAGIC     ?= magic

IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
SEQ_DIR        := build/seq
LOGIC_DIR      := build/logic

SIGNOFF ?= signoff
PDK     ?= sky130A
CORNER  ?= tt
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check-kit seq test-seq logic logic-figures test-names test-scripts layout plot datasheet flow gate-wakeup

all: seq

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/combined" || { echo "error: no process kit '$(PDK)' under PDK_ROOT (this macro is built on sky130A)"; exit 1; }
	@test "$(PDK)" = sky130A || { echo "error: kit '$(PDK)' is not the macro's kit (sky130A)"; exit 1; }

# the regulator at one corner (default tt), 50 uA and 5 mA, no mismatch samples
sim: check-kit seq
	@corners=$$(awk '/^\[/ { table = $$0 } table == "[[corner]]" && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/ldo.limits.toml); \
	echo "$$corners" | grep -qxF -- '$(CORNER)' || { echo "error: no corner '$(CORNER)'; corners are:" $$corners; exit 1; }
	$(SIGNOFF) sim signoff/ldo.toml regulation --corner $(CORNER) --samples 0

# the whole sign-off, every configuration in signoff/
test: check-kit seq layout test-names test-scripts
	@status=0; for c in $(CONFIGS); do \
	  $(SIGNOFF) run $$c -j $(JOBS) 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

# the drawn leaves' layouts: Magic draws each from the kit's generators (build/layout/CELL.gds)
layout: check-kit
	@mkdir -p build/layout
	@for c in ldo_scnet ldo_ota; do \
	  rm -f build/layout/$$c.gds; \
	  echo "$(MAGIC) ... layout/$$c.tcl"; \
	  $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$$c.tcl < /dev/null > build/layout/$$c.log 2>&1; \
	  test -f build/layout/$$c.gds || { tail -n 20 build/layout/$$c.log; exit 1; }; \
	done

# the plots in doc/: the Bode plot from the stability bench, the drawn leaves from their GDS, and the
# datasheet's curves (benches at tt, the last sign-off run's mismatch seeds, the model's VOUT against load);
# matplotlib comes from the distribution's python3-matplotlib, for the system's Python
SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON_EXE    ?= python3
plot: check-kit layout seq model-records
	@$(SYSTEM_PYTHON) -c 'import matplotlib' 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-matplotlib; }
	$(SYSTEM_PYTHON) doc/bode.py
	$(PYTHON_EXE) doc/layout_png.py
	$(SYSTEM_PYTHON) doc/curves.py

# doc/datasheet.md from the last sign-off run (build/signoff/ldo) and the plots; CI_LOG=FILE adds CI's time
CI_LOG ?=
datasheet:
	python3 doc/datasheet.py $(CI_LOG)

# wrong corner and kit names must stop with a clear message
test-names:
	sh tests/names.sh

# the project's own scripts against known inputs (tests/cases/)
test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py'

seq: $(SEQ_DIR)/ldo_seq.so

# vlnggen names its output after a .v source, and stops if an inputs.h lies in its folder:
# build from a fresh folder and a .v copy read as SystemVerilog (-sv); it exits 0 on failure too
$(SEQ_DIR)/ldo_seq.so: rtl/ldo_seq.sv
	$(VERILATOR) --lint-only -Wall $<
	rm -rf $(SEQ_DIR)
	mkdir -p $(SEQ_DIR)
	cp $< $(SEQ_DIR)/ldo_seq.v
	cd $(SEQ_DIR) && $(NGSPICE) vlnggen -- -sv -j 1 ldo_seq.v > vlnggen.log 2>&1
	test -f $@ || { tail -n 20 $(SEQ_DIR)/vlnggen.log; exit 1; }

# the sequencer's reset test and its bench around the model: each prints its figure, and the target
# fails where that figure is not 0 or is missing (a crash, the bench's time-out)
test-seq: $(LOGIC_DIR)/ldo_seq_reset_tb
	@$(VVP) -n $< | tee $<.log; grep -q -x 'unknown_outputs = 0' $<.log

logic: $(LOGIC_DIR)/ldo_seq_tb
	@$(VVP) -n $< | tee $<.log; grep -q -x 'failures = 0' $<.log

# both benches for the sign-off's logic bench: their figure lines, and an error only where a bench printed
# none. A failed check is a figure that its row judges.
logic-figures: $(LOGIC_DIR)/ldo_seq_reset_tb $(LOGIC_DIR)/ldo_seq_tb
	@for bench in $^; do \
	  $(VVP) -n $$bench > $$bench.log 2>&1; cat $$bench.log; \
	  grep -q -E '^(unknown_outputs|failures) = [0-9]+$$' $$bench.log || { echo "error: $$bench printed no figure"; exit 1; }; \
	done

$(LOGIC_DIR)/%: tests/%.sv rtl/ldo_seq.sv
	@mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $^

# the sequencer's bench runs around the real-number model
$(LOGIC_DIR)/ldo_seq_tb: tests/ldo_seq_tb.sv rtl/ldo_seq.sv model/ldo_model.sv
	@mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $@ $^

# the sequencer through the kit's stock OpenROAD flow (build/flow); NUM_CORES defaults to nproc
flow: check-kit
	flow/run.sh

# one wake-up at tt, 5 mA and 50 uA, with the routed sequencer's cells on transistors in place of d_cosim,
# then the d_cosim run beside it (outside CI; build/gate_wakeup)
gate-wakeup: check-kit seq layout
	@test -f build/flow/results/sky130hd/ldo_seq/base/6_final.spef || flow/run.sh
	flow/gate_wakeup.sh

# the real-number model: lint, and records too long for CI, run through the model with the parameters of a
# parameter run at tt (the model bench's own command); results under build/model/
MODEL_DIR     ?= build/model
MODEL_RECORDS ?= load vin pulses
.PHONY: model-lint model-params model-records

model-lint:
	$(VERILATOR) --lint-only -Wall --timing --timescale 1ns/1ps --top-module ldo_model model/ldo_model.sv rtl/ldo_seq.sv

model-params: check-kit seq
	@test -f build/layout/ldo_ota.gds -a -f build/layout/ldo_scnet.gds || { echo "error: no drawn leaves in build/layout: run make layout"; exit 1; }
	rm -rf $(MODEL_DIR)/params
	$(SIGNOFF) sim signoff/ldo.toml model --corner tt --samples 0 --out $(MODEL_DIR)/params -j 1
	@test -f $(MODEL_DIR)/params/spec/model/tt/parameters.json || { echo "error: the parameter run at tt gave no parameters"; exit 1; }

model-records: model-params
	python3 model/records.py $(MODEL_DIR)/params/spec/model/tt/parameters.json $(MODEL_DIR) $(MODEL_RECORDS)
