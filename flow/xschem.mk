# xschem netlists

XSCHEM ?= xschem
XSCHEM_DIR ?= xschem
XSCHEM_BUILD ?= build/xschem
XSCHEM_PDK_RC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_RC := $(XSCHEM_BUILD)/xschemrc
XSCHEM_TCL ?= set undo_type memory; set top_is_subckt 1
TCLSH ?= tclsh
XSCHEM_GEN := $(filter-out %/schgen.tcl,$(wildcard $(XSCHEM_DIR)/gen/*.tcl))

# Netlist every schematic that has a symbol of the same name
XSCHEM_SCH := $(wildcard $(XSCHEM_DIR)/*.sch)
XSCHEM_SYM := $(wildcard $(XSCHEM_DIR)/*.sym)
XSCHEM_CELLS := $(notdir $(basename $(filter $(XSCHEM_SCH:.sch=.sym),$(XSCHEM_SYM))))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)

.PHONY: netlist schematics
netlist: $(XSCHEM_NETLISTS)
	@echo "xschem: $(words $(XSCHEM_NETLISTS)) netlists in $(XSCHEM_BUILD)"

# Rewrite the generated schematics and symbols from their scripts
schematics:
	@for script in $(XSCHEM_GEN); do \
	  echo "xschem: running $$script"; \
	  $(TCLSH) $$script $(XSCHEM_DIR) || exit $$?; \
	done

# Wrap the PDK rc file so that cells can instantiate each other's symbols
$(XSCHEM_RC): $(XSCHEM_PDK_RC)
	@test -n "$(PDK_ROOT)" || { echo "xschem: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(@D)
	@printf 'source {%s}\nappend XSCHEM_LIBRARY_PATH :%s\n' $(XSCHEM_PDK_RC) $(abspath $(XSCHEM_DIR)) > $@

# Depend on every schematic and symbol, because a cell can instantiate another one.
$(XSCHEM_BUILD)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym $(XSCHEM_SCH) $(XSCHEM_SYM) $(XSCHEM_RC)
	@echo "xschem: netlisting $* -> $@"
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(XSCHEM) -n -s -q -x --tcl '$(XSCHEM_TCL)' --rcfile $(XSCHEM_RC) \
	  -o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem: no .subckt $* in $@"; rm -f $@; exit 1; }
