# ============================================================================
# constraint.sdc  timing of ring_counter_top
# ============================================================================

current_design ring_counter_top

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk  -period 10.0 [get_ports clk]
create_clock -name ring -period 1.2  [get_ports ring]

# Divided ring clock on the prescaler output. The pin carries the name that
# synthesis gives the ring_half register, so a rename there must be
# followed here.
create_generated_clock -name ring_half -source [get_ports ring] -divide_by 2 \
    [get_pins {counter.ring_half$_DFF_PN0_/Q}]

# The ring runs free of clk. The window enters the ring domain through a
# two-stage synchroniser, and code is read only after done.
set_clock_groups -name ring_async -asynchronous \
    -group {clk} -group {ring ring_half}

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates and electrical limits
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Budgets count from the mean clk arrival at the registers once the tree is
# built. The flow sources this file again after clock tree synthesis with
# ::clock_tree_built set, which also propagates every clock.
source /opt/signoff/sdc.tcl

set inputs  [get_ports {rst_n start ring_en}]
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
