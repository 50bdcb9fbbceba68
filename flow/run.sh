#!/bin/sh
# ============================================================================
# run.sh  ring counter through OpenROAD-flow-scripts
# ============================================================================
# Usage: sh flow/run.sh [TARGET...]. Without a target the whole flow runs to
# 6_final. Changes to config.mk are not tracked by make, so run the target
# clean_all after editing it.

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
hooks=$work/hooks

: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

mkdir -p "$hooks"

# ----------------------------------------------------------------------------
# Flow hooks
# ----------------------------------------------------------------------------
# The platform tracks miss the cell grid, which slows routing.
cat >"$hooks/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# Layer adjustment for global routing
cat >"$hooks/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Timing repair after the tree, with port budgets at the mean clk arrival.
# SDC_FILE is unset at this stage, hence COUNTER_SDC.
cat >"$hooks/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
