# ----------------------------------------------------------------------
# Makefile
# Builds, checks and signs off the vulpine-cml library
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
NETGEN_SETUP := $(KIT)/libs.tech/netgen/ihp-sg13g2_setup.tcl
PYTHON     ?= $(or $(PYTHON_EXE),python3)
BUILD      := build

CELLS      := cml_tap cml_lat_x1
C          ?=

MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all cells cell mag test deps clean

all: cells

deps:
	@bash flow/deps.sh

cells:
	@for cell in $(CELLS); do $(MAKE) --no-print-directory cell C=$$cell || exit 1; done

# ----------------------------------------------------------------------
# One cell: GDS, LEF, parasitics, LVS
# ----------------------------------------------------------------------

cell: deps
	@test -n "$(C)" || { echo "make cell: give C=NAME"; exit 2; }
	@test -f mag/$(C).mag || { echo "make cell: no mag/$(C).mag"; exit 2; }
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/pex $(BUILD)/lvs $(BUILD)/log
	CELL=$(C) BUILD=$(abspath $(BUILD)) $(MAGIC) flow/cell.tcl \
	    </dev/null >$(BUILD)/log/$(C).magic.log 2>&1 \
	    || { tail -20 $(BUILD)/log/$(C).magic.log; exit 1; }
	$(PYTHON) flow/fix_gds.py $(BUILD)/gds/$(C).magic.gds $(BUILD)/gds/$(C).gds $(C)
	LVS_LAYOUT=$(BUILD)/lvs/$(C).spice LVS_SCHEMATIC=cdl/$(C).cdl LVS_CELL=$(C) \
	    LVS_SETUP=$(NETGEN_SETUP) LVS_REPORT=$(BUILD)/lvs/$(C).out \
	    netgen -batch source flow/lvs.tcl >$(BUILD)/log/$(C).netgen.log 2>&1 </dev/null \
	    || { tail -20 $(BUILD)/log/$(C).netgen.log; exit 1; }
	tclsh flow/lvs_verdict.tcl $(BUILD)/lvs/$(C).out

# ----------------------------------------------------------------------
# Layout from its drawing script
# ----------------------------------------------------------------------

mag: deps
	@test -n "$(C)" || { echo "make mag: give C=NAME"; exit 2; }
	@mkdir -p $(BUILD)/log
	cd mag && CELL=$(C) $(MAGIC) ../flow/draw.tcl </dev/null >../$(BUILD)/log/$(C).mag.log 2>&1 \
	    || { tail -20 ../$(BUILD)/log/$(C).mag.log; exit 1; }

# ----------------------------------------------------------------------
# Tests, then sign-off
# ----------------------------------------------------------------------

test: deps
	tclsh tests/all.tcl
	signoff run signoff/vulpine.toml

clean:
	rm -rf $(BUILD)
