#!/usr/bin/env tclsh
# ============================================================================
# counter_cells.tcl  kit-cell counter behind its header against Icarus
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools post.tcl]
source [file join $root tools command_bench.tcl]

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
set folder  [environment SIGNOFF_DIR]
set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd     [environment SIGNOFF_VDD]
set corner  [environment SIGNOFF_CORNER]
set cells   [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set counter [file join $root build ring_counter_cells_w32.sp]
set cosim   [file join $root build ring_counter_cosim.vvp]
foreach path [list $counter $cosim] {
    if {![file exists $path]} {
        error "$path is missing; run make counter_cells"
    }
}

set mid        [expr {$vdd / 2.0}]
set ring_ns    2.2
set ring_high  [expr {$ring_ns * 0.5 - 0.1}]
set read_ns    425

# ring_en powers the counter at 5 ns and reset is released at 22 ns. start
# is taken by the clk edge at 45 ns, so the window runs from 55 to 375 ns and
# done rises at 415 ns. The ring runs at the fastest period of any corner.
set stimulus [subst -nocommands {
vvdd    vdd     0 {$vdd}
ven     en_src  0 pwl(0 0 5n 0 5.1n {$vdd})
ren     en_src  ring_en 50
vclk    clk_src 0 pulse(0 {$vdd} 5n 100p 100p 4.9n 10n)
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 22n 0 22.1n {$vdd})
rrst    rst_src rst_n 50
vstart  st_src  0 pwl(0 0 41n 0 41.1n {$vdd} 51n {$vdd} 51.1n 0)
rstart  st_src  start 50
vring   ring_src 0 pulse(0 {$vdd} 3n 100p 100p ${ring_high}n ${ring_ns}n)
rring   ring_src ring 50
}]

# ----------------------------------------------------------------------------
# Counter on the kit's cells behind count_header
# ----------------------------------------------------------------------------
# The Icarus counter runs in a deck of its own. With its XSPICE bridges in
# this deck ngspice cut trtol to 1, and the run did not finish in 90 minutes.
write_file [file join $folder cells.sp] [subst -nocommands {* counter on the kit's cells at $corner
.include $header
.include $netlist
.include $cells
.include $counter
$stimulus
xhdr    ring_en vdd vcount 0 count_header
xcount  clk rst_n start ring
+       c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cdone vcount 0 ring_counter_cells
.control
tran 50p 430n
set wr_singlescale
set wr_vecnames
wrdata cells.dat cdone c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
.endc
.end
}]

# ----------------------------------------------------------------------------
# The same counter in Icarus, with the same sources
# ----------------------------------------------------------------------------
write_file [file join $folder cosim.sp] [subst -nocommands {* counter in Icarus at $corner
.include $header
$stimulus
.model to_logic  adc_bridge in_low={$mid} in_high={$mid} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={$vdd} out_undef={$mid} t_rise=1p t_fall=1p
.model counter   d_cosim simulation="ivlng" sim_args=["$cosim"] delay=1p
ain     [clk rst_n start ring] [clk_d rst_n_d start_d ring_d] to_logic
acount  [clk_d rst_n_d start_d ring_d]
+       [done_d k11_d k10_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d] counter
aout    [done_d k11_d k10_d k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d]
+       [kdone k11 k10 k9 k8 k7 k6 k5 k4 k3 k2 k1 k0] to_analog
.control
tran 50p 430n
set wr_singlescale
set wr_vecnames
wrdata cosim.dat kdone k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11
.endc
.end
}]

cd $folder
set reference [simulate $folder cosim.sp cosim.dat]
set wave      [simulate $folder cells.sp cells.dat]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach {name value} [post::counter $wave $reference $vdd $read_ns] {
    puts "$name = $value"
}
