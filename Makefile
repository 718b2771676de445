# taphase build and test

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include flow/xschem.mk
-include flow/sweep.mk

.PHONY: all test meas-test schematics-current signoff osc table clean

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

signoff: netlist
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || status=$$?; \
	done; \
	echo "test: open items in signoff/pending"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# Run the whole circuit at tt and plot the three sensor currents
osc: netlist
	signoff sim signoff/taphase.toml osc --corner tt --samples 0
	tclsh flow/plot_osc.tcl build/signoff/taphase.sim.osc/spec/osc/tt/osc.dat doc/osc_tt.png

# Rebuild the README results table from the last sign-off run
table:
	tclsh flow/results_table.tcl build/signoff/taphase/spec/table.md README.md

clean:
	rm -rf build
