# hiward register bank on ihp-sg13g2

HIWARD_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))..)
HIWARD_CELLS ?= $(shell cd $(HIWARD_ROOT) && python3 -m hiward.library)

export DESIGN_NAME = hiward_bank
export DESIGN_NICKNAME = hiward_bank
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HIWARD_ROOT)/block/hiward_bank.v
export SDC_FILE = $(HIWARD_ROOT)/block/hiward_bank.sdc

# hiward views
export ADDITIONAL_LEFS = $(HIWARD_ROOT)/lef/hiward.lef
export ADDITIONAL_TYP_LIBS = $(HIWARD_ROOT)/lib/hiward_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(HIWARD_ROOT)/lib/hiward_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach cell,$(HIWARD_CELLS),$(HIWARD_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SITES = hiward_dh
export CORNERS = typ slow

# Floorplan with room for the platform's power ring
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.55

# Mark the combinational hiward cells after the supplies are connected
export PRE_FLOORPLAN_TCL = $(HIWARD_ROOT)/block/pre_floorplan.tcl

# Fix one voter under a TopMetal1 stripe once the power grid is drawn
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(HIWARD_ROOT)/block/place_under_stripe.tcl

export OR_SEED = 1
