#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl  block delays for the timed model, checked on the path
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools command_bench.tcl]

# Time from the input crossing to the output crossing after it.
proc stage {wave input in_level in_edge output out_level out_edge after} {
    set start [measure::cross $wave $input $in_level $in_edge $after]
    set end   [measure::cross $wave $output $out_level $out_edge $start]
    return [expr {($end - $start) * 1e9}]
}

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
set folder  [environment SIGNOFF_DIR]
set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd     [environment SIGNOFF_VDD]
set vddio   [environment SIGNOFF_VDDIO]
set corner  [environment SIGNOFF_CORNER]
set cells   [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set mid  [expr {$vdd / 2.0}]
set half [expr {$vddio / 2.0}]

# Pin and return loads shared by every deck: 2 pF with the pad cell's ESD
# diodes, the counter's first flip-flop on ret, and the wire loads that
# gpio_out.sp puts on the same nets.
set load {
cpin_@  pad@ 0 2p
xesdp_@ vddio pad@ 0 diodevdd_2kv
xesdn_@ vddio pad@ 0 diodevss_2kv
xret_@  pad@ ret@ vdd vddio 0 ret_stage
xflop_@ half@ ret@ 0 vdd vdd 0 sg13g2_dfrbpq_1
cwpad_@ pad@ 0 100f
cwret_@ ret@ 0 10f
}

proc load {index} {
    return [string map [list @ $index] $::load]
}

# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------
# Each block is loaded by the stages after it. The core is driven by ramps
# with the 20 to 80 % times that in_buf gives under the core's load, so the
# decks run in signal order. With ideal 100 ps edges at every block input
# the sum of the blocks fell 10 % short of the path at ss, 105 C.
proc header {title} {
    return [subst -nocommands {* model bench $title at $::corner
.include $::header
.include $::netlist
.include $::cells
vvdd    vdd   0 {$::vdd}
vvddio  vddio 0 {$::vddio}
ven     ring_en 0 0
}]
}

proc run_deck {name body signals} {
    set text "[header $name]$body
.control
tran 5p 22n 0 5p
set wr_singlescale
set wr_vecnames
wrdata $name.dat $signals
.endc
.end
"
    foreach index {1 2 3 4 5} {
        set text [string map [list "@load$index" [string trim [load $index]]] $text]
    }
    write_file [file join $::folder $name.sp] $text
    return [simulate $::folder $name.sp $name.dat]
}

# 20 to 80 % time of an edge, in ns
proc edge_time {wave name full direction after} {
    if {$direction eq "rise"} {
        set first [measure::cross $wave $name [expr {0.2 * $full}] rise $after]
        set last  [measure::cross $wave $name [expr {0.8 * $full}] rise $first]
    } else {
        set first [measure::cross $wave $name [expr {0.8 * $full}] fall $after]
        set last  [measure::cross $wave $name [expr {0.2 * $full}] fall $first]
    }
    return [expr {($last - $first) * 1e9}]
}

# PWL points of a linear edge through 50 % at mid_ns with a 20 to 80 % time
proc ramp {mid_ns edge_ns from to} {
    set half [expr {$edge_ns / 0.6 / 2.0}]
    return [format "%.4fn {%s} %.4fn {%s}" [expr {$mid_ns - $half}] $from [expr {$mid_ns + $half}] $to]
}

cd $folder

# in_buf into the core, and ret_stage from a pin-like edge as in ring mode
set wave [run_deck inbuf [subst -nocommands {
vsrc1   src1 0 pwl(0 0 2n 0 2.1n {$vdd} 12n {$vdd} 12.1n 0)
rsrc1   src1 a1 50
xin1    a1 ring_en ret1 dn1 dp1 vdd 0 in_buf
xcore1  dn1 dp1 vdd pg1 ng1 vddio 0 ls_core
xout1   pg1 ng1 pad1 vddio 0 out_stage
cwdn1   dn1 0 2f
cwdp1   dp1 0 2f
cwpg1   pg1 0 30f
cwng1   ng1 0 30f
@load1
vpad4   spad4 0 pwl(0 0 2n 0 2.3n {$vddio} 12n {$vddio} 12.3n 0)
rpad4   spad4 pad4 50
xret4   pad4 ret4 vdd vddio 0 ret_stage
ven4    ring_en4 0 {$vdd}
xin4    a4 ring_en4 ret4 dn4 dp4 vdd 0 in_buf
va4     a4 0 0
xflop4  half4 ret4 0 vdd vdd 0 sg13g2_dfrbpq_1
cwret4  ret4 0 10f
}] {a1 dp1 dn1 pad4 ret4}]

set in_rise  [stage $wave a1 $mid rise dp1 $mid rise 0]
set in_fall  [stage $wave a1 $mid fall dn1 $mid rise 10e-9]
set ret_fall [stage $wave pad4 $half rise ret4 $mid fall 0]
set ret_rise [stage $wave pad4 $half fall ret4 $mid rise 10e-9]
set dp_rise_edge [edge_time $wave dp1 $vdd rise 0]
set dn_fall_edge [edge_time $wave dn1 $vdd fall 0]
set dp_fall_edge [edge_time $wave dp1 $vdd fall 10e-9]
set dn_rise_edge [edge_time $wave dn1 $vdd rise 10e-9]

# core from ramps at core levels, into the output stage and the pin
set dp_at_rise [expr {[measure::cross $wave dp1 $mid rise 0] * 1e9}]
set dn_at_rise [expr {[measure::cross $wave dn1 $mid fall 0] * 1e9}]
set dp_at_fall [expr {[measure::cross $wave dp1 $mid fall 10e-9] * 1e9}]
set dn_at_fall [expr {[measure::cross $wave dn1 $mid rise 10e-9] * 1e9}]
set dp_pwl "0 0 [ramp $dp_at_rise $dp_rise_edge 0 $vdd] [ramp $dp_at_fall $dp_fall_edge $vdd 0]"
set dn_pwl "0 {$vdd} [ramp $dn_at_rise $dn_fall_edge $vdd 0] [ramp $dn_at_fall $dn_rise_edge 0 $vdd]"
set wave [run_deck core [subst -nocommands {
vdp2    dp2 0 pwl($dp_pwl)
vdn2    dn2 0 pwl($dn_pwl)
xcore2  dn2 dp2 vdd pg2 ng2 vddio 0 ls_core
xout2   pg2 ng2 pad2 vddio 0 out_stage
cwpg2   pg2 0 30f
cwng2   ng2 0 30f
@load2
}] {dp2 dn2 pg2 ng2 pad2}]

set core_off_rise [stage $wave dp2 $mid rise ng2 $half fall 0]
set core_on_rise  [stage $wave dp2 $mid rise pg2 $half fall 0]
set core_off_fall [stage $wave dn2 $mid rise pg2 $half rise 10e-9]
set core_on_fall  [stage $wave dn2 $mid rise ng2 $half rise 10e-9]

# The output stage is measured here, behind its own pre-driver. Driven by
# ideal gate ramps it lost the Miller plateau of the slow ng edge and came
# out 0.1 ns fast at ss, 105 C.
set out_rise [stage $wave pg2 $half fall pad2 $half rise 0]
set out_fall [stage $wave ng2 $half rise pad2 $half fall 10e-9]

set t_rise [expr {$in_rise + $core_on_rise + $out_rise}]
set t_fall [expr {$in_fall + $core_on_fall + $out_fall}]

write_file [file join $folder gpio_out_delays.txt] [format \
    "-Pmodel_delay_tb.T_RISE=%.4f\n-Pmodel_delay_tb.T_FALL=%.4f\n-Pmodel_delay_tb.T_RET_RISE=%.4f\n-Pmodel_delay_tb.T_RET_FALL=%.4f\n" \
    $t_rise $t_fall $ret_rise $ret_fall]

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
set image [file join $folder model_delay_tb.vvp]
set parameters [split [string trim [exec cat [file join $folder gpio_out_delays.txt]]] "\n"]
exec iverilog -g2012 {*}$parameters -o $image \
    [file join $root tb model_delay_tb.sv] [file join $root model gpio_out_model.sv]
set output [exec vvp -n $image]
if {![regexp -line {^model_tpd_rise = (\S+)$} $output -> model_rise]
        || ![regexp -line {^model_tpd_fall = (\S+)$} $output -> model_fall]} {
    error "the model bench in Icarus printed no delays: $output"
}

# ----------------------------------------------------------------------------
# Transistor path
# ----------------------------------------------------------------------------
# The delay bench's stimulus through the whole path
set wave [run_deck path [subst -nocommands {
vsrc    src 0 pwl(0 0 2n 0 2.1n {$vdd} 12n {$vdd} 12.1n 0)
rsrc    src a5 50
cwa5    a5 0 2f
xin5    a5 ring_en ret5 dn5 dp5 vdd 0 in_buf
xcore5  dn5 dp5 vdd pg5 ng5 vddio 0 ls_core
xout5   pg5 ng5 pad5 vddio 0 out_stage
cwdn5   dn5 0 2f
cwdp5   dp5 0 2f
cwpg5   pg5 0 30f
cwng5   ng5 0 30f
@load5
}] {a5 pad5}]
set path_rise [stage $wave a5 $mid rise pad5 $half rise 0]
set path_fall [stage $wave a5 $mid fall pad5 $half fall 10e-9]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach {name value} [list \
        in_rise_ns       $in_rise \
        in_fall_ns       $in_fall \
        core_off_rise_ns $core_off_rise \
        core_on_rise_ns  $core_on_rise \
        core_off_fall_ns $core_off_fall \
        core_on_fall_ns  $core_on_fall \
        out_rise_ns      $out_rise \
        out_fall_ns      $out_fall \
        ret_rise_ns      $ret_rise \
        ret_fall_ns      $ret_fall \
        path_tpd_rise    $path_rise \
        path_tpd_fall    $path_fall \
        tpd_rise         $model_rise \
        tpd_fall         $model_fall \
        error_rise_pct   [expr {($model_rise - $path_rise) / $path_rise * 100.0}] \
        error_fall_pct   [expr {($model_fall - $path_fall) / $path_fall * 100.0}]] {
    puts [format "%s = %.5g" $name $value]
}
