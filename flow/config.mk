# ------------------------------------------------------------------
# config.mk     ORFS setup of the calibration logic
# ------------------------------------------------------------------

export DESIGN_NAME     = lovresidue_cal
export DESIGN_NICKNAME = lovresidue_cal
export PLATFORM        = ihp-sg13g2

# ORFS takes every core by default. CI runs many benches at once, so the
# flow gets two threads. Four took its routing from 258 to 157 s but its
# CPU time from 12.8 to 14.7 minutes, placement alone from 43 to 122 s.
export NUM_CORES = 2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------
# sources
# ------------------------------------------------------------------

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's generic ABC pass sweeps the multipliers with SAT and ran past
# 12 CPU minutes, so it is skipped and the mapping pass optimises alone.
# Booth encoding takes 15% off the synthesised area, and at 25 ns the
# area script is fast enough.
export SYNTH_ARGS = -noabc -booth
export ABC_AREA   = 1

ifeq ($(VERILOG_FILES),)
  $(error no SystemVerilog sources in $(RTL_DIR))
endif

# ------------------------------------------------------------------
# corners
# ------------------------------------------------------------------

# Both corners are loaded in every OpenROAD step, so repair sees the
# slow corner for setup and the fast one for hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# One free site on each side of every cell cut pin access from 177 s
# to 27 s.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------
# clock tree
# ------------------------------------------------------------------

# The library's fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------
# routing
# ------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after routing break the spacing rules, so only
# plain fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------
# reports
# ------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
