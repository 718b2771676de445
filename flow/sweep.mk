# taphase characterisation sweeps

SWEEP_JOBS ?= 6
SWEEP_ARGS ?=

.PHONY: spread critical codes
spread critical codes: netlist
	tclsh flow/sweep.tcl $@ -jobs $(SWEEP_JOBS) $(SWEEP_ARGS)
