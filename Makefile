CELLS := dulvar_inv_1 dulvar_inv_2 dulvar_buf_4 dulvar_tie_1 dulvar_tap_1 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4 \
	dulvar_latch_1 dulvar_tbufn_1 dulvar_icg_1
PINLESS := dulvar_tap_1 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4
SETS := low high down up odd even
BUILD := build
TCLSH ?= tclsh
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATORS := tech/template.tcl layout/cdl.tcl layout/widths.tcl layout/layout.tcl scripts/build_cell.tcl
PYTHON_EXE ?= python3
OPENROAD := openroad -exit -no_init
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK := $(BUILD)/block
CORNERS := tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60
CHARACTERISER := $(wildcard char/*.tcl)
BLOCK_SOURCES := block/flow.tcl block/masters.tcl tech/template.tcl $(wildcard block/rtl/*.v) \
	tech/dulvar_site.lef tech/tracks.tcl lef/dulvar.lef signoff/dulvar.toml

# a width set builds from its own schematics (CDL_DIR), with the cells' own ranges
CDL_DIR :=
schematic = $(if $(CDL_DIR),$(CDL_DIR)/$(1).cdl,cells/$(1)/$(1).cdl)

.PHONY: all layout lef extract lib verilog views block pin-access check test signoff models widths clean
.SECONDARY:
.SECONDEXPANSION:

all: layout lef lib verilog block

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $$(call schematic,$$*) $$(wildcard cells/$$*/$$*.widths) $(GENERATORS)
	@mkdir -p $(BUILD)/log
	DULVAR_ROOT=$(CURDIR) DULVAR_CELL=$* DULVAR_BUILD=$(abspath $(BUILD)) DULVAR_CDL=$(abspath $(call schematic,$*)) \
		$(MAGIC) scripts/build_cell.tcl > $(BUILD)/log/$*.log 2>&1 \
		|| { tail -n 20 $(BUILD)/log/$*.log; exit 1; }

lef: $(BUILD)/lef/dulvar.lef

$(BUILD)/lef/dulvar.lef: $(CELLS:%=$(BUILD)/gds/%.gds) scripts/merge_lef.tcl
	$(TCLSH) scripts/merge_lef.tcl $@ $(CELLS:%=$(BUILD)/lef/cells/%.lef)

# netlists with parasitics, which sign-off always writes to build/extracted
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(CELLS:%=$(BUILD)/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) $(BUILD)/lef/dulvar.lef
	signoff extract signoff/dulvar.toml > /dev/null

# Liberty at every corner from our own ngspice runs, then Verilog from the typical one
lib: $(CORNERS:%=$(BUILD)/lib/dulvar_%.lib)

$(CORNERS:%=$(BUILD)/lib/dulvar_%.lib) &: $(EXTRACTED) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).arcs.tcl) \
		$(CHARACTERISER) signoff/dulvar.limits.toml signoff/dulvar.toml $(BUILD)/lef/dulvar.lef
	@mkdir -p $(BUILD)/log
	$(TCLSH) char/char.tcl --limits signoff/dulvar.limits.toml --config signoff/dulvar.toml --netlists build/extracted \
		--lef $(BUILD)/lef/dulvar.lef --run $(BUILD)/char --out $(BUILD)/lib $(CORNERS:%=--corner %) $(CELLS) > $(BUILD)/log/char.log 2>&1 \
		|| { tail -n 20 $(BUILD)/log/char.log; exit 1; }
	@tail -n 1 $(BUILD)/log/char.log
	@$(TCLSH) char/profile.tcl $(BUILD)/char/profile.csv > $(BUILD)/log/char_profile.txt

verilog: $(BUILD)/verilog/dulvar.v

$(BUILD)/verilog/dulvar.v: $(BUILD)/lib/dulvar_tt_025C_1v80.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(CHARACTERISER)
	$(TCLSH) char/verilog.tcl $< $@ cells $(CELLS)

# the committed views, from a fresh build
views: lef lib verilog
	cp $(BUILD)/lef/dulvar.lef lef/dulvar.lef
	cp $(CORNERS:%=$(BUILD)/lib/dulvar_%.lib) lib/
	cp $(BUILD)/verilog/dulvar.v verilog/dulvar.v

# the routed block: the flow, its pin-access report, then the GDS from the cells' own
block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.odb: $(BLOCK_SOURCES) block/route_log.tcl
	@rm -f $(BLOCK)/6_final.*
	@mkdir -p $(BLOCK)
	BLOCK_OUT=$(BLOCK) BLOCK_THREADS=$$(nproc) $(OPENROAD) block/flow.tcl > $(BLOCK)/flow.log 2>&1; \
	status=$$?; \
	$(TCLSH) block/route_log.tcl $(BLOCK)/flow.log $(BLOCK)/pin_access.rpt || status=1; \
	if [ $$status -ne 0 ]; then tail -n 20 $(BLOCK)/flow.log; rm -f $(BLOCK)/6_final.*; exit 1; fi

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb block/stream.py $(CELLS:%=$(BUILD)/gds/%.gds)
	$(PYTHON_EXE) block/stream.py $(BLOCK)/6_final.def $(BUILD)/gds $(TECH_LEF):tech/dulvar_site.lef:lef/dulvar.lef $@

# every signal pin of every cell has two on-grid access points
pin-access: layout
	$(PYTHON_EXE) scripts/pin_access.py --gds-dir $(BUILD)/gds $(PINLESS:%=--no-pins %) $(filter-out $(PINLESS),$(CELLS)) \
		> $(BUILD)/pin_access.txt || { cat $(BUILD)/pin_access.txt; exit 1; }

# tests first, then sign-off, the Liberty as models and the width sets, even under make -j
check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory pin-access
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory models
	$(MAKE) --no-print-directory widths

# the read driver's disable cases simulate its extracted netlist
test: $(EXTRACTED)
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/dulvar.toml

# the committed Liberty judged as models, between grid points too, at every corner
models: extract
	signoff run signoff/dulvar_models.toml

widths: $(SETS:%=widths-%)

widths-%:
	$(TCLSH) scripts/width_set.tcl $* $(BUILD)/widths/$* $(CELLS)
	$(MAKE) --no-print-directory BUILD=$(BUILD)/widths/$* CDL_DIR=$(BUILD)/widths/$*/cells lef pin-access
	signoff run signoff/widths.toml --only drc,lvs,lef -D set=$*

clean:
	rm -rf $(BUILD)
