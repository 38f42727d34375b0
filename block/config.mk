BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)
EPIDOM_CELLS := $(sort $(shell cd $(PROJECT_DIR) && python3 -m epidom.cells names))
ifeq ($(EPIDOM_CELLS),)
$(error no cells read from $(PROJECT_DIR)/cells/cells.txt)
endif

export DESIGN_NAME = epidom_block
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_DIR)/block.sdc

# library views; the GDS comes from `make gds`
export ADDITIONAL_LEFS = $(EPIDOM_CELLS:%=$(PROJECT_DIR)/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/epidom_tt_1p20V_25C.lib
export ADDITIONAL_GDS = $(EPIDOM_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)

# the platform builds LIB_FILES from its per-corner lists
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/epidom_ss_1p08V_125C.lib

# decap cells break rule M1.b next to the row cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# remove_buffers and repair_timing would delete the domino clock driver
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/dont_touch.tcl

# the CTS step's repair_timing would run while the driver's hold is lifted;
# the repair after global routing still runs
export SKIP_CTS_REPAIR_TIMING = 1
