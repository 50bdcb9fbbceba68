# ============================================================================
# config.mk  OpenROAD flow settings for ring_counter_top
# ============================================================================

COUNTER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
HOOK_DIR     := $(WORK_HOME)/hooks

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = ring_counter_top
export DESIGN_NICKNAME    = ring_counter
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(COUNTER_ROOT)/rtl/ring_counter.sv \
                            $(COUNTER_ROOT)/rtl/count_iso.sv \
                            $(COUNTER_ROOT)/rtl/ring_counter_top.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COUNTER_ROOT)/flow/constraint.sdc
export COUNTER_SDC        = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(CELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(CELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)

# The divided ring clock has a period of 2.4 ns.
export ABC_CLOCK_PERIOD_IN_PS = 2400

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 60
export PLACE_DENSITY      = 0.75
export MAKE_TRACKS        = $(HOOK_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty limits every fanout to 8, clock nets included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays follow the built tree, so timing is repaired after the SDC is
# read again in the post-CTS hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(HOOK_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(HOOK_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
