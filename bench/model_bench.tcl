#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl  block delays for the timed model, checked on the path
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in the run folder. A run that stops early or leaves no waveform
# fails the bench.
proc simulate {folder deck data} {
    file delete -force [file join $folder $data]
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec ngspice -b [file join $folder $deck] >$log 2>@1} message]} {
        error "ngspice on $deck failed: $message (see $log)"
    }
    if {![file exists [file join $folder $data]]} {
        error "ngspice on $deck wrote no $data (see $log)"
    }
    return [measure::read_waves [file join $folder $data]]
}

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
# Each block is driven through 50 ohm with its own input edges and loaded by
# the stages after it. in_buf drives the core, the core is driven by sources
# at core levels, the output stage by sources at pin levels that keep its
# gates break-before-make, and ret_stage by a pin-like 300 ps edge.
set blocks [subst -nocommands {* model bench blocks at $corner
.include $header
.include $netlist
.include $cells
vvdd    vdd   0 {$vdd}
vvddio  vddio 0 {$vddio}
ven     ring_en 0 0

* in_buf into the core
vsrc1   src1 0 pwl(0 0 2n 0 2.1n {$vdd} 12n {$vdd} 12.1n 0)
rsrc1   src1 a1 50
xin1    a1 ring_en ret1 dn1 dp1 vdd 0 in_buf
xcore1  dn1 dp1 vdd pg1 ng1 vddio 0 ls_core
xout1   pg1 ng1 pad1 vddio 0 out_stage
cwdn1   dn1 0 2f
cwdp1   dp1 0 2f
cwpg1   pg1 0 30f
cwng1   ng1 0 30f
[load 1]
* core from core-level sources
vdp2    sdp2 0 pwl(0 0 2n 0 2.1n {$vdd} 12n {$vdd} 12.1n 0)
vdn2    sdn2 0 pwl(0 {$vdd} 2n {$vdd} 2.1n 0 12n 0 12.1n {$vdd})
rdp2    sdp2 dp2 50
rdn2    sdn2 dn2 50
xcore2  dn2 dp2 vdd pg2 ng2 vddio 0 ls_core
xout2   pg2 ng2 pad2 vddio 0 out_stage
cwpg2   pg2 0 30f
cwng2   ng2 0 30f
[load 2]
* output stage from pin-level gate sources, NMOS off first on a rise
vpg3    spg3 0 pwl(0 {$vddio} 2.1n {$vddio} 2.25n 0 12n 0 12.15n {$vddio})
vng3    sng3 0 pwl(0 {$vddio} 2n {$vddio} 2.15n 0 12.1n 0 12.25n {$vddio})
rpg3    spg3 pg3 50
rng3    sng3 ng3 50
xout3   pg3 ng3 pad3 vddio 0 out_stage
cwpg3   pg3 0 30f
cwng3   ng3 0 30f
[load 3]
* return stage from a pin-like edge, loaded as in ring mode
vpad4   spad4 0 pwl(0 0 2n 0 2.3n {$vddio} 12n {$vddio} 12.3n 0)
rpad4   spad4 pad4 50
xret4   pad4 ret4 vdd vddio 0 ret_stage
ven4    ring_en4 0 {$vdd}
xin4    a4 ring_en4 ret4 dn4 dp4 vdd 0 in_buf
va4     a4 0 0
xflop4  half4 ret4 0 vdd vdd 0 sg13g2_dfrbpq_1
cwret4  ret4 0 10f

.control
tran 1p 22n
set wr_singlescale
set wr_vecnames
wrdata blocks.dat a1 dp1 dn1 dp2 dn2 pg2 ng2 pg3 ng3 pad3 pad4 ret4
.endc
.end
}]

# ----------------------------------------------------------------------------
# Whole path, the delay bench's stimulus
# ----------------------------------------------------------------------------
set path [subst -nocommands {* model bench whole path at $corner
.include $header
.include $netlist
.include $cells
vvdd    vdd   0 {$vdd}
vvddio  vddio 0 {$vddio}
ven     ring_en 0 0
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
[load 5]
.control
tran 1p 22n
set wr_singlescale
set wr_vecnames
wrdata path.dat a5 pad5
.endc
.end
}]

write_file [file join $folder blocks.sp] $blocks
write_file [file join $folder path.sp] $path
cd $folder

# ----------------------------------------------------------------------------
# Block delays
# ----------------------------------------------------------------------------
set wave [simulate $folder blocks.sp blocks.dat]

set in_rise       [stage $wave a1  $mid  rise dp1  $mid  rise 0]
set in_fall       [stage $wave a1  $mid  fall dn1  $mid  rise 10e-9]
set core_off_rise [stage $wave dp2 $mid  rise ng2  $half fall 0]
set core_on_rise  [stage $wave dp2 $mid  rise pg2  $half fall 0]
set core_off_fall [stage $wave dn2 $mid  rise pg2  $half rise 10e-9]
set core_on_fall  [stage $wave dn2 $mid  rise ng2  $half rise 10e-9]
set out_rise      [stage $wave pg3 $half fall pad3 $half rise 0]
set out_fall      [stage $wave ng3 $half rise pad3 $half fall 10e-9]
set ret_fall      [stage $wave pad4 $half rise ret4 $mid fall 0]
set ret_rise      [stage $wave pad4 $half fall ret4 $mid rise 10e-9]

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
set wave [simulate $folder path.sp path.dat]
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
