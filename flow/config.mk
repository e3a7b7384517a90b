export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

SOURCE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SOURCE_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(SOURCE_DIR)/constraint.sdc

# timing repair at both ends of the kit's range
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the core spans two power stripes of the stock grid, whose pitch is 27 um
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

export NUM_CORES = 2
export OR_SEED   = 1
