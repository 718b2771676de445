# Magic layout of the ring stage

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout
LAYOUT_BUILD ?= build/layout
LAYOUT_LOG := $(LAYOUT_BUILD)/taphase_stage.log

.PHONY: layout layout-plot

# Draw the stage into build/layout. Magic exits 0 even when the script stops on an error, so the
# rule checks for the script's last line.
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $(LAYOUT_BUILD)/taphase_stage.mag $(LAYOUT_BUILD)/taphase_stage.gds
	@LAYOUT_DIR=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/taphase_stage.tcl \
	  < /dev/null > $(LAYOUT_LOG) 2>&1; \
	grep '^layout:' $(LAYOUT_LOG); \
	grep -q '^layout: wrote' $(LAYOUT_LOG) || { echo "layout: failed, see $(LAYOUT_LOG)"; tail -20 $(LAYOUT_LOG); exit 1; }

# Redraw doc/stage_layout.png
layout-plot: layout
	$(KLAYOUT) -zz -r layout/plot_stage.py -rd gds=$(LAYOUT_BUILD)/taphase_stage.gds -rd png=doc/stage_layout.png

# The stage's sign-off configuration reads the layout
signoff: layout
