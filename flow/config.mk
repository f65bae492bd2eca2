#-------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for the trim state machine
#-------------------------------------------------------------------------------

# Design
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT     ?= /opt/pdk
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = trim_fsm
export DESIGN_NICKNAME    = trim_fsm
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_fsm.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
