CELLS := dulvar_inv_1 dulvar_tap_1 dulvar_fill_1 dulvar_latch_1
BUILD := build
TCLSH ?= tclsh
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATORS := tech/template.tcl layout/cdl.tcl layout/layout.tcl scripts/build_cell.tcl

.PHONY: all layout lef check test signoff clean
.SECONDARY:
.SECONDEXPANSION:

all: layout lef

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/$$*.cdl $(GENERATORS)
	@mkdir -p $(BUILD)/log
	DULVAR_ROOT=$(CURDIR) DULVAR_CELL=$* DULVAR_BUILD=$(CURDIR)/$(BUILD) \
		$(MAGIC) scripts/build_cell.tcl > $(BUILD)/log/$*.log 2>&1 \
		|| { tail -n 20 $(BUILD)/log/$*.log; exit 1; }

lef: $(BUILD)/lef/dulvar.lef

$(BUILD)/lef/dulvar.lef: $(CELLS:%=$(BUILD)/gds/%.gds) scripts/merge_lef.tcl
	$(TCLSH) scripts/merge_lef.tcl $@ $(CELLS:%=$(BUILD)/lef/cells/%.lef)

# tests first, then sign-off, even under make -j
check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dulvar.toml

clean:
	rm -rf $(BUILD)
