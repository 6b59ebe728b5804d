# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of rect_cal on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = rect_cal
export DESIGN_NICKNAME = rect_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rect_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Setup is repaired at the slow corner and hold at the fast one.

LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
