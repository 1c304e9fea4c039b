# ---------------------------------------------------------------------------
# config.mk : stock ASAP7 flow settings for gert_logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = gert_logic
export DESIGN_NICKNAME     = gert_logic
export VERILOG_FILES       = $(addprefix $(ROOT)/,$(shell grep -v '^//' $(ROOT)/rtl/gert_logic.f))
export SDC_FILE            = $(FLOW_DIR)/gert_logic.sdc
export SYNTH_HDL_FRONTEND  = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Synthesis maps at the slow corner; the platform default is the fast one.
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# The half-cycle path from ser16to8's negative-edge half select into d8 does
# not close at the slow corner with the regular-VT flops, so every cell is LVT.
export ASAP7_USE_VT        = LVT

# ABC would otherwise take clk1's period, the first in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 500

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export IO_CONSTRAINTS      = $(FLOW_DIR)/pins.tcl
export PLACE_PINS_ARGS     = -min_distance 4 -min_distance_in_tracks
export CORE_UTILIZATION    = 30
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY       = 0.50

# A free site beside every cell, with the utilisation and density above, gives
# the router room at the M1 pins. The tighter floorplan left one M1 spacing
# violation to a stubborn-tiles pass of several minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------------------
# Repair
# ---------------------------------------------------------------------------
export HOLD_SLACK_MARGIN   = 10
export SKIP_LAST_GASP      = 1
