PROBE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(PROBE_DIR)/../..)
SLICE_LEF ?= $(PROJECT_DIR)/cells/shodfr_bt/shodfr_bt.lef
SLICE_LIB ?= $(PROJECT_DIR)/lib/shoreflop_pad_typ_1p20V_25C.lib

export DESIGN_NAME = bank_probe
export DESIGN_NICKNAME = bank_probe
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROBE_DIR)/bank_probe.v
export SDC_FILE = $(PROBE_DIR)/bank_probe.sdc

# SLICES
# Synthesis takes the slice as a black box from its Liberty.
export ADDITIONAL_LEFS = $(SLICE_LEF)
export ADDITIONAL_LIBS = $(SLICE_LIB)
export ADDITIONAL_TYP_LIBS = $(SLICE_LIB)
export BANK_SLICES = 8

# FLOORPLAN
# The slices abut along the bottom edge with core rows above them. Width and
# depth come from SIZE in the slice's LEF, so a deeper slice gives a taller
# die. The core meets the die at the bottom and both sides, because
# place_macro refuses a slice outside the core and a core margin snaps up to
# a whole row. The width is rounded up to whole sites, where the core ends.
# The die reaches a little past the top row, so that its rail and the vias
# onto the rail stay inside.
SITE_WIDTH := 0.48
ROW_HEIGHT := 3.78
CORE_ROWS_ABOVE := 8
TOP_MARGIN := 1.0
SLICE_SIZE := $(shell awk '$$1 == "SIZE" && $$3 == "BY" { print $$2, $$4; exit }' $(SLICE_LEF) 2>/dev/null)
ifneq ($(words $(SLICE_SIZE)),2)
  $(error no SIZE line read from $(SLICE_LEF))
endif
BANK_WIDTH := $(shell awk -v w=$(word 1,$(SLICE_SIZE)) \
  'BEGIN { printf "%.3f", (int($(BANK_SLICES) * w / $(SITE_WIDTH) - 1e-6) + 1) * $(SITE_WIDTH) }')
CORE_TOP := $(shell awk -v d=$(word 2,$(SLICE_SIZE)) \
  'BEGIN { printf "%.3f", d + $(CORE_ROWS_ABOVE) * $(ROW_HEIGHT) }')
export CORE_AREA := 0 0 $(BANK_WIDTH) $(CORE_TOP)
export DIE_AREA := 0 0 $(BANK_WIDTH) $(shell awk 'BEGIN { printf "%.3f", $(CORE_TOP) + $(TOP_MARGIN) }')

export IO_CONSTRAINTS = $(PROBE_DIR)/io.tcl
export MACRO_PLACEMENT_TCL = $(PROBE_DIR)/macros.tcl
export TAPCELL_TCL = $(PROBE_DIR)/tapcell.tcl
export PDN_TCL = $(PROBE_DIR)/pdn.tcl

# The tapcell step cuts the rows within this distance of a slice (x, y in
# um). Any y below one row height removes exactly the row above the slices.
export MACRO_PLACE_HALO = 0 1.89

# PLACEMENT
# A buffer between PAD and its port shorted on Metal3 in the earlier probe,
# so only the inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs
