CELLS := dulvar_inv_1 dulvar_tap_1 dulvar_fill_1 dulvar_latch_1
SETS := low high down up odd even
BUILD := build
TCLSH ?= tclsh
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATORS := tech/template.tcl layout/cdl.tcl layout/widths.tcl layout/layout.tcl scripts/build_cell.tcl

# a width set builds from its own schematics (CDL_DIR), with the cells' own ranges
CDL_DIR :=
schematic = $(if $(CDL_DIR),$(CDL_DIR)/$(1).cdl,cells/$(1)/$(1).cdl)

.PHONY: all layout lef check test signoff widths clean
.SECONDARY:
.SECONDEXPANSION:

all: layout lef

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $$(call schematic,$$*) $$(wildcard cells/$$*/$$*.widths) $(GENERATORS)
	@mkdir -p $(BUILD)/log
	DULVAR_ROOT=$(CURDIR) DULVAR_CELL=$* DULVAR_BUILD=$(abspath $(BUILD)) DULVAR_CDL=$(abspath $(call schematic,$*)) \
		$(MAGIC) scripts/build_cell.tcl > $(BUILD)/log/$*.log 2>&1 \
		|| { tail -n 20 $(BUILD)/log/$*.log; exit 1; }

lef: $(BUILD)/lef/dulvar.lef

$(BUILD)/lef/dulvar.lef: $(CELLS:%=$(BUILD)/gds/%.gds) scripts/merge_lef.tcl
	$(TCLSH) scripts/merge_lef.tcl $@ $(CELLS:%=$(BUILD)/lef/cells/%.lef)

# tests first, then sign-off and the width sets, even under make -j
check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory widths

test:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dulvar.toml

widths: $(SETS:%=widths-%)

widths-%:
	$(TCLSH) scripts/width_set.tcl $* $(BUILD)/widths/$* $(CELLS)
	$(MAKE) --no-print-directory BUILD=$(BUILD)/widths/$* CDL_DIR=$(BUILD)/widths/$*/cells lef
	signoff run signoff/widths.toml --only drc,lvs,lef -D set=$*

clean:
	rm -rf $(BUILD)
