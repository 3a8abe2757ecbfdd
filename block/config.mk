# OpenROAD-flow-scripts design configuration of the yardcells routed block.
# `yardcells block` writes the platform copy under build/block/platform and
# runs the flow with YARDCELLS_ROOT set to the project's root.

export DESIGN_NAME = yardcells_block
export DESIGN_NICKNAME = yardcells_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(YARDCELLS_ROOT)/build/block/platform

# The register places: block_reg_kit.v until ya_bcdmr_acff_x1 is drawn.
BLOCK_REG ?= kit
export VERILOG_FILES = $(YARDCELLS_ROOT)/block/yardcells_block.v \
                       $(YARDCELLS_ROOT)/block/block_reg_$(BLOCK_REG).v
export SDC_FILE = $(YARDCELLS_ROOT)/block/constraint.sdc

# LEF, Liberty and GDS of the yardcells cells, and the site ya_dh, as added to
# the platform copy by `yardcells block`.
include $(PLATFORM_DIR)/yardcells.mk

export ADDITIONAL_SITES = ya_dh
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PDN_TCL = $(YARDCELLS_ROOT)/block/pdn.tcl

# Die and core on the 0.48 um x 0.42 um track grid, with the core's lower
# edge on a multiple of the ya_dh height (7.56 um), where OpenROAD starts the
# rows. The core ring sits between core and die.
export DIE_AREA = 0 0 90.72 88.2
export CORE_AREA = 20.16 22.68 70.56 68.04
export PLACE_DENSITY = 0.6

export OR_SEED = 1
