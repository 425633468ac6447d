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

CELLS      := cml_tap cml_bias cml_buf_x1 cml_lat_x1 cml_div2_x1
C          ?=

MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

# C= of cell, gds and mag, checked before any tool runs: cell and gds
# need a committed layout, mag a drawing script
LAYOUTS    := $(sort $(patsubst mag/%.mag,%,$(wildcard mag/*.mag)))
SCRIPTS    := $(sort $(filter-out cml_frame,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))))
GOAL       := $(firstword $(filter cell gds mag,$(MAKECMDGOALS)))
KNOWN      := $(if $(filter mag,$(GOAL)),$(SCRIPTS),$(LAYOUTS))

ifneq ($(GOAL),)
ifeq ($(strip $(C)),)
$(error make $(GOAL): give C=NAME, one of $(KNOWN))
endif
ifeq ($(filter $(C),$(KNOWN)),)
$(error make $(GOAL): no cell $(C), the cells are $(KNOWN))
endif
endif

.PHONY: all cells cell gds mag test deps clean

all: cells

deps:
	@bash flow/deps.sh

# every cell from its committed layout; tests/mag_check.test compares
# each layout with what its drawing script writes
cells:
	@for cell in $(CELLS); do $(MAKE) --no-print-directory cell C=$$cell || exit 1; done

# ----------------------------------------------------------------------
# One cell: GDS, LEF and parasitics, then LVS
# ----------------------------------------------------------------------

cell: gds
	LVS_LAYOUT=$(BUILD)/lvs/$(C).spice LVS_SCHEMATIC=cdl/$(C).cdl LVS_CELL=$(C) \
	    LVS_SETUP=$(NETGEN_SETUP) LVS_REPORT=$(BUILD)/lvs/$(C).out \
	    netgen -batch source flow/lvs.tcl >$(BUILD)/log/$(C).netgen.log 2>&1 </dev/null \
	    || { tail -20 $(BUILD)/log/$(C).netgen.log; exit 1; }
	tclsh flow/lvs_verdict.tcl $(BUILD)/lvs/$(C).out

gds: deps
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/pex $(BUILD)/lvs $(BUILD)/log
	CELL=$(C) BUILD=$(abspath $(BUILD)) $(MAGIC) flow/cell.tcl \
	    </dev/null >$(BUILD)/log/$(C).magic.log 2>&1 \
	    || { tail -20 $(BUILD)/log/$(C).magic.log; exit 1; }
	$(PYTHON) flow/fix_gds.py $(BUILD)/gds/$(C).magic.gds $(BUILD)/gds/$(C).gds $(C)

# ----------------------------------------------------------------------
# Layout from its drawing script, drawn in an empty folder so that no
# earlier .mag is loaded
# ----------------------------------------------------------------------

mag: deps
	@rm -rf $(BUILD)/draw/$(C)
	@mkdir -p $(BUILD)/log $(BUILD)/draw/$(C)
	cd $(BUILD)/draw/$(C) && CELL=$(C) $(MAGIC) $(abspath flow/draw.tcl) </dev/null \
	    >$(abspath $(BUILD))/log/$(C).mag.log 2>&1 \
	    || { tail -20 $(BUILD)/log/$(C).mag.log; exit 1; }
	cp $(BUILD)/draw/$(C)/*.mag mag/

# ----------------------------------------------------------------------
# Tests, then sign-off
# ----------------------------------------------------------------------

test: deps
	tclsh tests/all.tcl
	signoff run signoff/vulpine.toml

clean:
	rm -rf $(BUILD)
