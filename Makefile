# ============================================================================
# Makefile                          build, tests and sign-off of the tile
# ============================================================================

SHELL    := /bin/bash
LOGIC    := build/logic
IVERILOG := iverilog -g2012 -I tb
BENCHES  := model calibration function ramp linearity noise overflow power stability startup trial loop overload dac_settling buffer logic flow

CONTROLLER := rtl/calibration_controller.sv
MODEL      := model/integrator_model.sv

.PHONY: all logic layout layout-plots test check-logic typical signoff optable records record-range record-mismatch clean

all: logic

# ----------------------------------------------------------------------------
# Logic images for Icarus and d_cosim
# ----------------------------------------------------------------------------
logic: $(LOGIC)/calibration_tb $(LOGIC)/reset_tb $(LOGIC)/search_tb $(LOGIC)/trial_tb \
       $(LOGIC)/controller_cosim.vvp

$(LOGIC):
	mkdir -p $@

$(LOGIC)/calibration_tb: $(CONTROLLER) $(MODEL) tb/calibration_tb.sv | $(LOGIC)
	$(IVERILOG) -o $@ $^

$(LOGIC)/reset_tb: $(CONTROLLER) tb/calibration_tb.sv | $(LOGIC)
	$(IVERILOG) -DRESET_TEST -o $@ $^

$(LOGIC)/search_tb: $(CONTROLLER) $(MODEL) tb/search_tb.sv tb/model_settings.svh | $(LOGIC)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

$(LOGIC)/trial_tb: $(MODEL) tb/trial_tb.sv tb/model_settings.svh | $(LOGIC)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

$(LOGIC)/controller_cosim.vvp: tb/controller_cosim.sv $(CONTROLLER) | $(LOGIC)
	$(IVERILOG) -s controller_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------
LAYOUTS := integrator_core input_mirror output_mirror cmfb
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/mirror_parts.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 </dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# The plots in doc/plots are generated and committed.
layout-plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot_layout.py $$cell || exit 1; done

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: logic
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory check-logic

check-logic: logic
	set -o pipefail; SIGNOFF_DIR=$(LOGIC)/bench tb/logic_bench.sh | tee $(LOGIC)/logic_bench.log
	grep -qx 'failures = 0' $(LOGIC)/logic_bench.log
	grep -qx 'unknown_outputs = 0' $(LOGIC)/logic_bench.log

# ----------------------------------------------------------------------------
# Benches at typical, and the whole sign-off
# ----------------------------------------------------------------------------
# Every bench runs and prints all its rows, met or not, with JOBS benches
# side by side. The target fails only where signoff reports a row as not
# measured (its bench could not run) or exits above 1, as it does when it
# cannot read the configuration.
typical: JOBS    ?= $(shell nproc)
typical: TYPICAL ?= build/typical
typical: logic layout
	@mkdir -p $(dir $(TYPICAL))
	@signoff sim signoff/cuetau.toml $(BENCHES) --corner tt -j $(JOBS) --out $(TYPICAL) 2>&1 \
	  | tee $(TYPICAL).log; \
	code=$${PIPESTATUS[0]}; \
	if [ $$code -gt 1 ] || grep -q ', not measured' $(TYPICAL).log; then \
	  grep ', not measured' $(TYPICAL).log | sed 's/^/typical: /'; \
	  echo "typical: a bench could not run (signoff sim exited $$code)"; exit 1; fi

signoff: logic layout
	signoff run signoff/cuetau.toml

.PHONY: flow
flow:
	bash flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------
# Each writes its table under doc/records, failures included. signoff sim
# exits 1 when a row is missed, which a record keeps; above 1 a run failed.
records: record-range record-mismatch

record-range: logic layout
	signoff sim signoff/cuetau.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/records/model; \
	  test $$? -le 1
	python3 -m cuetau.records range build/records/model

record-mismatch: logic layout
	signoff sim signoff/cuetau.toml calibration --corner tt --samples 20 -j 6 --out build/records/mismatch; \
	  test $$? -le 1
	python3 -m cuetau.records mismatch build/records/mismatch

# ----------------------------------------------------------------------------
# Generated documents
# ----------------------------------------------------------------------------
optable:
	python3 -m cuetau.optable

# The datasheet plots in doc/plots are generated and committed. Each remake
# runs the function, trial and noise benches at tt, about a quarter of an hour
# on three cores.
.PHONY: plots plot-tools

plot-tools:
	python3 -m pip install matplotlib

plots: plot-tools layout
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
