BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kit_block
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_DIR)/block.sdc

# same floorplan and fill as epidom_block
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
