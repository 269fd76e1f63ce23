# ======================================================================
# config.mk  OpenROAD flow settings for whirl_ctrl on sky130hd
# ======================================================================

WHIRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WHIRL_ROOT := $(patsubst %/,%,$(dir $(WHIRL_FLOW)))
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME        = whirl_ctrl
export DESIGN_NICKNAME    = whirl_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(WHIRL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WHIRL_FLOW)/whirl_ctrl.sdc

# Full-adder cells are left out, because at the slow corner fa_2 takes
# about 1 ns from carry in to carry out and the band search's compare
# missed setup through a chain of them.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# The kit has no view at 1.71 V, so the supply is bracketed from outside.
# The slow corner is the cold one, because at 1.60 V the cells are slower
# at -40 C than at 100 C (setup slack 1.6 ns lower on the same layout).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# ----------------------------------------------------------------------
# Repair and reports
# ----------------------------------------------------------------------

export HOLD_SLACK_MARGIN       = 0.1
export SETUP_SLACK_MARGIN      = 0.1
export POST_FINAL_REPORT_TCL   = $(WHIRL_FLOW)/figures.tcl
