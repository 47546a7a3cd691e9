# =============================================================================
# config.mk          OpenROAD flow settings of the sequencer
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sdm_seq
export DESIGN_NICKNAME = sdm_seq
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT)/rtl/sdm_seq.sv
export SDC_FILE        = $(FLOW_DIR)/sdm_seq.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit's views nearest the supply corners: 1.60 V for 1.62 V, 1.95 V for
# 1.98 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# -----------------------------------------------------------------------------
# Ports and repair
# -----------------------------------------------------------------------------
# The outputs keep their kit buf_4 drivers, so only the inputs get port
# buffers. The flow's own choice of buffer was a delay cell.
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/keep_drivers.tcl
export BUFFER_PORTS_ARGS    = -inputs -buffer_cell sky130_fd_sc_hd__buf_2
export HOLD_SLACK_MARGIN    = 0.1
export NUM_CORES            = 1

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
