# taphase characterisation sweeps and crossing corners

SWEEP_JOBS ?= 2
SWEEP_OUT ?= runs
CROSSINGS_BENCHES ?= ota kick servo range

.PHONY: spread critical codes crossings powerup mismatch cal-parts
spread critical codes: netlist layout
	tclsh sweeps/sweep.tcl $@ -jobs $(SWEEP_JOBS) -out $(SWEEP_OUT)

crossings: netlist layout
	tclsh sweeps/sweep.tcl crossings -jobs $(SWEEP_JOBS) -out $(SWEEP_OUT) -benches '$(CROSSINGS_BENCHES)'

# The macro from a supply ramp at 0 V with en at each of POWERUP_DELAYS us after it, recorded as
# runs/powerup.md
POWERUP_DELAYS ?= 2 4 6
powerup: netlist layout
	tclsh sweeps/sweep.tcl powerup -jobs $(SWEEP_JOBS) -out $(SWEEP_OUT) -delays '$(POWERUP_DELAYS)'

# osc at tt over the mismatch samples, recorded as runs/$(MISMATCH_NAME).md
MISMATCH_NAME ?= mismatch
mismatch: netlist layout
	tclsh sweeps/mismatch.tcl -jobs $(SWEEP_JOBS) -out $(SWEEP_OUT) -name $(MISMATCH_NAME)

# taphase_cal on the model over parts from 16 to 24 MHz at code 64 and a stopped ring, recorded as
# runs/cal-parts.md
cal-parts: netlist layout cosim model
	tclsh sweeps/cal_parts.tcl -out $(SWEEP_OUT)
