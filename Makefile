# taphase build and test

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include flow/xschem.mk
include flow/layout.mk
include sweeps/sweep.mk

.PHONY: all test meas-test schematics-current signoff osc table model model-agree clean

all: netlist

# Run the measurement tests, then every sign-off configuration whole
test: meas-test schematics-current signoff

# Check that the committed schematics are what their scripts write
schematics-current: schematics
	@git diff --quiet -- xschem || { echo "test: xschem/ differs from what xschem/gen writes"; git diff --stat -- xschem; exit 1; }
	@echo "test: committed schematics match their scripts"

meas-test:
	@echo "test: tcltest cases of the measurement code"
	tclsh tests/all.tcl

signoff: netlist cosim model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || status=$$?; \
	done; \
	echo "test: open items in signoff/pending"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# Run the whole circuit at tt and plot the three sensor currents. A missed row is listed and the
# plot is still drawn, but a run that leaves no table or waveform fails.
OSC_SPEC := build/signoff/taphase.sim.osc/spec
osc: netlist layout
	@command -v gnuplot >/dev/null || { \
	  echo "osc: installing gnuplot-nox"; \
	  apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	@status=0; \
	signoff sim signoff/taphase.toml osc --corner tt --samples 0 || status=$$?; \
	test $$status -le 1 -a -s $(OSC_SPEC)/table.md -a -s $(OSC_SPEC)/osc/tt/osc.dat || { \
	  echo "osc: signoff sim exit $$status, no table or waveform"; exit 1; }; \
	awk -F' *[|] *' 'FNR > 2 && $$9 !~ /^met/ { print "osc: tt: " $$2 ": " $$4 " " $$5 " against " $$3 ", " $$9 }' \
	  $(OSC_SPEC)/table.md > $(OSC_SPEC)/missed.txt; \
	if [ -s $(OSC_SPEC)/missed.txt ]; then cat $(OSC_SPEC)/missed.txt; \
	elif [ $$status -ne 0 ]; then echo "osc: signoff sim exit $$status with every row met"; exit 1; \
	else echo "osc: every row met at tt"; fi; \
	tclsh flow/plot_osc.tcl $(OSC_SPEC)/osc/tt/osc.dat doc/osc_tt.png

# Run the calibration logic's self-checking bench and its reset test
.PHONY: logic cosim
logic:
	@mkdir -p build/logic
	@set -o pipefail; tclsh tb/logic_bench.tcl | tee build/logic/summary.log
	@awk '/^(failures|reset_unknown) = / { seen++; if ($$3 != 0) bad = 1 } END { exit !(seen == 2 && !bad) }' \
	  build/logic/summary.log || { echo "logic: failed checks or unknown outputs"; exit 1; }

# Build the d_cosim library of the calibration logic into build/cosim/
cosim:
	tclsh tb/cosim_smoke.tcl -build

# Run the OpenROAD flow on the calibration logic and print its slacks and violations
.PHONY: flow
flow:
	tclsh flow/flow.tcl

# Compile the Verilog-A model
MODEL_OSDI := build/model/taphase.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/taphase.va
	@mkdir -p $(@D)
	openvaf model/taphase.va -o $@

# Fit the model at the five corners and run it against the transistors, written to runs/model.md
# from a clean commit only (SWEEP_OUT=folder writes elsewhere)
model-agree: netlist layout model
	tclsh model/agree.tcl -jobs $(SWEEP_JOBS) -out $(SWEEP_OUT)

# Rebuild the README results table from the last sign-off run
table:
	tclsh flow/results_table.tcl build/signoff/taphase/spec/table.md README.md

# Rewrite the datasheet tables and curves from a sign-off run
DATASHEET_RUN ?= build/signoff/taphase/spec
DATASHEET_OPTIONS ?=
.PHONY: datasheet
datasheet:
	tclsh flow/datasheet.tcl -run $(DATASHEET_RUN) $(DATASHEET_OPTIONS)

clean:
	rm -rf build
