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
# The operating point takes up to 1000 Newton iterations a gmin step. Since
# the oe gating entered the pre-driver, the core deck's operating point at
# tt failed on the pin's ESD diode with the default 100, through gmin and
# source stepping both.
#
# Each block is loaded by the stages after it. The core is driven by ramps
# with the 20 to 80 % times that in_buf gives under the core's load, so the
# decks run in signal order. With ideal 100 ps edges at every block input
# the sum of the blocks fell 10 % short of the path at ss, 105 C.
proc header {title} {
    return [subst -nocommands {* model bench $title at $::corner
.include $::header
.include $::netlist
.include $::cells
.option itl1=1000
vvdd    vdd   0 {$::vdd}
vvddio  vddio 0 {$::vddio}
ven     ring_en 0 0
}]
}

proc run_deck {name body signals {step 5p} {stop 22n}} {
    set text "[header $name]$body
.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $name.dat $signals
.endc
.end
"
    foreach index {1 2 3 4 5 6} {
        set text [string map [list "@load$index" [string trim [load $index]]] $text]
    }
    write_file [file join $::folder $name.sp] $text
    return [simulate $::folder $name.sp $name.dat]
}

# The whole path from the input pin a@ to the pin pad@, with the wire loads
# that gpio_out.sp puts between its blocks. The path deck and the pulse deck
# drive it.
set chain_template {
cwa@    a@ 0 2f
xin@    a@ ring_en ret@ vl@ hold@ dn@ dp@ vdd 0 in_buf
xcore@  dn@ dp@ vdd 0 vdd pg@ ng@ vl@ vddio 0 ls_core
xout@   pg@ ng@ pad@ vddio 0 out_stage
cwdn@   dn@ 0 2f
cwdp@   dp@ 0 2f
cwpg@   pg@ 0 30f
cwng@   ng@ 0 30f
}

proc chain {index} {
    return [string trim [string map [list @ $index] $::chain_template]]
}

# Rejection width and ramp of one polarity from the sweep, in ns. Deficits
# are taken against the path's own transport width. Those under 5 ps are
# left out, since a flat tail of a few ps would stretch the ramp.
proc pulse_law {sweep responses pins level shift} {
    set reject [measure::threshold $sweep $responses $level]
    set offsets {}
    set deficits {}
    foreach width $sweep pin $pins {
        set deficit [expr {$width + $shift - $pin}]
        if {$width > $reject && $deficit > 0.005} {
            lappend offsets [expr {$width - $reject}]
            lappend deficits $deficit
        }
    }
    lassign [measure::ramp_fit $offsets $deficits] depth recovery
    return [list $reject $depth $recovery]
}

# Model against path pin width in percent of the path's. Where the path
# drops the pulse, a model that drops it too scores 0 and one that passes
# it is scored in percent of the input width.
proc width_error {model path input} {
    if {$path > 0} {
        return [expr {($model - $path) / $path * 100.0}]
    }
    return [expr {$model / $input * 100.0}]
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
xin1    a1 ring_en ret1 vl1 hold1 dn1 dp1 vdd 0 in_buf
xcore1  dn1 dp1 vdd 0 vdd pg1 ng1 vl1 vddio 0 ls_core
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
xin4    a4 ring_en4 ret4 vl4 hold4 dn4 dp4 vdd 0 in_buf
vvl4    vl4 0 0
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
xcore2  dn2 dp2 vdd 0 vdd pg2 ng2 vl2 vddio 0 ls_core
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

# ----------------------------------------------------------------------------
# Transistor path
# ----------------------------------------------------------------------------
# The delay bench's stimulus through the whole path
set chain5 [chain 5]
set wave [run_deck path [subst -nocommands {
vsrc    src 0 pwl(0 0 2n 0 2.1n {$vdd} 12n {$vdd} 12.1n 0)
rsrc    src a5 50
$chain5
@load5
}] {a5 pad5}]
set path_rise [stage $wave a5 $mid rise pad5 $half rise 0]
set path_fall [stage $wave a5 $mid fall pad5 $half fall 10e-9]

# ----------------------------------------------------------------------------
# Pulses on the path
# ----------------------------------------------------------------------------
# High pulses from low, then low pulses from high, one every 6 ns on one
# source. Edges are 100 ps, so a flat top of the width less 100 ps gives a
# 50 % width equal to the pulse width. The spacing covers the glitch bench's
# longest settling, 3.5 ns after a pulse. The check widths take no part in
# the fit.
set widths  {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
set checks  {0.7 1.0}
set spacing 6.0
set first   2.0

set count [llength $widths]
set step_at [expr {$first + $count * $spacing}]
set stop    [expr {$first + (2 * $count + 1) * $spacing}]
set source  [format "vbase6  s0 0 pwl(0 0 %.3fn 0 %.3fn {%s})\n" $step_at [expr {$step_at + 0.1}] $vdd]
set starts  {}
set node 0
foreach polarity {high low} offset [list 0 [expr {$count + 1}]] {
    set amplitude [expr {$polarity eq "high" ? $vdd : -$vdd}]
    foreach width $widths {
        set start [expr {$first + ($offset + [lsearch -exact $widths $width]) * $spacing}]
        lappend starts $polarity $width $start
        append source [format "vpulse%d s%d s%d pulse(0 {%s} %.3fn 100p 100p %.0fp 1)\n" \
            [expr {$node + 1}] [expr {$node + 1}] $node $amplitude $start \
            [expr {($width - 0.1) * 1000.0}]]
        incr node
    }
}
# The pulse deck keeps its own step. Against a 5 ps step, 20 ps moved no pin
# width by more than 6 ps at tt and at ss, 105 C, in under half the time.
set chain6 [chain 6]
set wave [run_deck pulses [subst -nocommands {
$source
rsrc6   s$node a6 50
$chain6
@load6
}] {a6 pad6} 20p ${stop}n]

# Peak or trough and pin width of every pulse, in V and ns, and the law of
# each polarity. A path so slow or so fast that the sweep does not bracket
# vddio/2, or whose pin does not return within a pulse's slot, gets no pulse
# figures, and its pulse row reads as not measured. The delay figures are
# still printed, since a planted fault of the output stage is judged on
# them, and the model then runs with transport delays alone.
set sweep [lmap width $widths {expr {$width in $checks ? [continue] : $width}}]
set pulses_measured 1
if {[catch {
    foreach {polarity width start} $starts {
        set from [expr {$start * 1e-9}]
        set to   [expr {($start + $spacing) * 1e-9}]
        if {$polarity eq "high"} {
            set response [measure::extreme $wave pad6 max $from $to]
        } else {
            set response [expr {$vddio - [measure::extreme $wave pad6 min $from $to]}]
        }
        set pin [expr {[measure::pulse_width $wave pad6 $half $polarity $from $to] * 1e9}]
        dict set response_of $polarity $width $response
        dict set pin_of $polarity $width $pin
    }
    foreach polarity {high low} shift [list [expr {$path_fall - $path_rise}] [expr {$path_rise - $path_fall}]] {
        set law($polarity) [pulse_law $sweep \
            [lmap width $sweep {dict get $response_of $polarity $width}] \
            [lmap width $sweep {dict get $pin_of $polarity $width}] \
            $half $shift]
    }
} result]} {
    if {![regexp {does not return through|^threshold: (no width up to|the shortest width)} $result]} {
        error $result
    }
    puts stderr "pulse sweep: $result; no pulse figures"
    set pulses_measured 0
    set law(high) {0 0 0}
    set law(low)  {0 0 0}
}
lassign $law(high) reject_high deficit_high recovery_high
lassign $law(low)  reject_low  deficit_low  recovery_low

set lines {}
foreach {name value} [list \
        T_RISE        $t_rise \
        T_FALL        $t_fall \
        T_RET_RISE    $ret_rise \
        T_RET_FALL    $ret_fall \
        REJECT_HIGH   $reject_high \
        REJECT_LOW    $reject_low \
        DEFICIT_HIGH  $deficit_high \
        DEFICIT_LOW   $deficit_low \
        RECOVERY_HIGH $recovery_high \
        RECOVERY_LOW  $recovery_low] {
    lappend lines [format "-Pmodel_delay_tb.%s=%.4f" $name $value]
}
write_file [file join $folder gpio_out_delays.txt] "[join $lines \n]\n"

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
set image [file join $folder model_delay_tb.vvp]
exec iverilog -g2012 {*}$lines -o $image \
    [file join $root tb model_delay_tb.sv] [file join $root model gpio_out_model.sv]
set output [exec vvp -n $image]
if {![regexp -line {^model_tpd_rise = (\S+)$} $output -> model_rise]
        || ![regexp -line {^model_tpd_fall = (\S+)$} $output -> model_fall]} {
    error "the model bench in Icarus printed no delays: $output"
}
foreach polarity {high low} {
    foreach width $checks tag {07 10} {
        if {![regexp -line "^model_pin_${polarity}_$tag = (\\S+)\$" $output -> value]} {
            error "the model bench in Icarus printed no $polarity pin width for $width ns: $output"
        }
        dict set model_pin_of $polarity $width $value
    }
}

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
if {!$pulses_measured} {
    exit 0
}
foreach {name value} [list \
        reject_high_ns   $reject_high \
        reject_low_ns    $reject_low \
        deficit_high_ns  $deficit_high \
        deficit_low_ns   $deficit_low \
        recovery_high_ns $recovery_high \
        recovery_low_ns  $recovery_low] {
    puts [format "%s = %.5g" $name $value]
}

# pin widths at the check widths and the model's error at 1.0 ns
foreach polarity {high low} {
    foreach width $checks tag {07 10} {
        set model [dict get $model_pin_of $polarity $width]
        set path  [dict get $pin_of $polarity $width]
        puts [format "pin_%s_%s_model_ns = %.5g" $polarity $tag $model]
        puts [format "pin_%s_%s_path_ns = %.5g" $polarity $tag $path]
    }
    set pin_error($polarity) [width_error [dict get $model_pin_of $polarity 1.0] [dict get $pin_of $polarity 1.0] 1.0]
    puts [format "pin_error_%s_pct = %.5g" $polarity $pin_error($polarity)]
}
puts [format "pin_error_pct = %.5g" [measure::worst $pin_error(high) $pin_error(low)]]
