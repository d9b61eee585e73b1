# =============================================================================
# config.mk
# ORFS configuration of the decimation filter on sky130hd
# =============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBRARY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME          = jasrez_decimator
export PLATFORM             = sky130hd

export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/constraint.sdc

# Read the RTL with slang: Yosys's own reader turns -W'(1) into +1, which
# drops bit_in from the netlist without a warning.
export SYNTH_HDL_FRONTEND   = slang

# The clock is 10 MHz at most, so area wins over speed
export ABC_AREA             = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The stock flow repairs one corner unless given both; synthesis still maps
# against the platform's typical library.
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES       = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN    = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION     = 40
export PLACE_DENSITY        = 0.55
