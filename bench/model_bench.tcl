#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl  block delays for the timed model, checked on the path
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools command_bench.tcl]
# post::oe_timing measures the enable deck as it does bench/oe_timing.sp.
source [file join $root tools post.tcl]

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
# The operating point of a deck with several pins and their ESD diodes is
# marginal. Since the oe gating entered the pre-driver, the core deck's
# failed at tt with ngspice's default of 100 Newton iterations a gmin step,
# through gmin and source stepping both. After in_buf was widened, decks
# failed at tt under the planted faults weak_pullup and
# pullup_width_per_finger, each on one option set and not on another. Each
# deck therefore tries the option sets below in turn, keeps the first whose
# operating point converges, and leaves the logs of the others beside it.
# Any other failure ends the bench. A gmin of 100 pS is 0.36 nA a junction
# at 3.6 V.
set op_options {
    {itl1=1000}
    {itl1=1000 gmin=1e-11}
    {itl1=1000 gmin=1e-10}
    {itl1=1000 noopiter}
}

# Each block is loaded by the stages after it. The core is driven by ramps
# with the 20 to 80 % times that in_buf gives under the core's load, so the
# decks run in signal order. With ideal 100 ps edges at every block input
# the sum of the blocks fell 10 % short of the path at ss, 105 C.
proc header {title {options itl1=1000}} {
    return [subst -nocommands {* model bench $title at $::corner
.include $::header
.include $::netlist
.include $::cells
.option $options
vvdd    vdd   0 {$::vdd}
vvddio  vddio 0 {$::vddio}
ven     ring_en 0 0
}]
}

proc op_failed {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [regexp {Transient op failed|initial timepoint} $text]
}

proc run_deck {name body signals {step 5p} {stop 22n}} {
    set deck "$body
.control
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $name.dat $signals
.endc
.end
"
    foreach index {1 2 3 4 5 6} {
        set deck [string map [list "@load$index" [string trim [load $index]]] $deck]
    }
    set log [file join $::folder $name.log]
    set attempt 0
    foreach options $::op_options {
        write_file [file join $::folder $name.sp] "[header $name $options]$deck"
        if {![catch {simulate $::folder $name.sp $name.dat} result]} {
            return $result
        }
        if {![file exists $log] || ![op_failed $log]} {
            error $result
        }
        file rename -force $log [file join $::folder $name.op[incr attempt].log]
    }
    error "$name: no operating point with any option set: $result"
}

# The whole path from the input pin a@ to the pin pad@, with the wire loads
# that gpio_out.sp puts between its blocks. The path deck and the pulse deck
# drive it.
set chain_template {
cwa@    a@ 0 2f
xin@    a@ ring_en ret@ vk@ hold@ dn@ dp@ vdd 0 in_buf
xcore@  dn@ dp@ vdd 0 vdd pg@ ng@ vl@ vk@ vddio 0 ls_core
xout@   pg@ ng@ pad@ vddio 0 out_stage
cwdn@   dn@ 0 2f
cwdp@   dp@ 0 2f
cwpg@   pg@ 0 30f
cwng@   ng@ 0 30f
}

proc chain {index} {
    return [string trim [string map [list @ $index] $::chain_template]]
}

# Depth and recovery width of the squared ramp
#
#   deficit(x) = depth * max(0, 1 - x / recovery)^2
#
# through points of x above the rejection width, least squares. The depth
# is linear given the recovery width, which is searched from 5 ps to 3 ns in
# 5 ps steps. Points that all read zero give {0 0}.
proc squared_ramp_fit {offsets deficits} {
    set best {0 0}
    set least Inf
    for {set k 1} {$k <= 600} {incr k} {
        set recovery [expr {$k * 0.005}]
        set gg 0.0
        set gy 0.0
        foreach x $offsets y $deficits {
            set f [expr {max(0.0, 1.0 - $x / $recovery)}]
            set gg [expr {$gg + $f ** 4}]
            set gy [expr {$gy + $f * $f * $y}]
        }
        if {$gg <= 0.0 || $gy <= 0.0} {
            continue
        }
        set depth [expr {$gy / $gg}]
        set sum 0.0
        foreach x $offsets y $deficits {
            set f [expr {max(0.0, 1.0 - $x / $recovery)}]
            set sum [expr {$sum + ($y - $depth * $f * $f) ** 2}]
        }
        if {$sum < $least} {
            set least $sum
            set best [list $depth $recovery]
        }
    }
    return $best
}

# Rejection width and squared ramp of one polarity from the sweep, in ns.
# Deficits are taken against the model's own transport width, shift being
# its trailing less its leading edge delay, so the law takes up the model's
# small transport error too; a pin wider than that width counts as no
# deficit.
proc pulse_law {sweep responses pins level shift} {
    set reject [measure::threshold $sweep $responses $level]
    set offsets {}
    set deficits {}
    foreach width $sweep pin $pins {
        if {$width > $reject} {
            lappend offsets [expr {$width - $reject}]
            lappend deficits [expr {max(0.0, $width + $shift - $pin)}]
        }
    }
    lassign [squared_ramp_fit $offsets $deficits] depth recovery
    return [list $reject $depth $recovery]
}

# Model against path pin width, in percent of the tolerance: 15 % of the
# path's pin width or 50 ps, whichever is larger. A path that drops the pulse
# has a pin width of 0, so a model that passes it scores its pin width in
# percent of 50 ps.
proc width_error {model path} {
    return [expr {abs($model - $path) / max(0.15 * $path, 0.05) * 100.0}]
}

# Tag of a pulse width in the figure names, in 10 ps: 0.6 ns is 060.
proc tag {width} {
    return [format %03d [expr {round($width * 100.0)}]]
}

# The gpio_out subcircuit as spice/gpio_out.sp gives it, without its
# includes: the cells it instantiates come from the netlist, which holds the
# extracted core where there is one.
proc gpio_out_subcircuit {} {
    set channel [open [file join $::root spice gpio_out.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {(?wi)^\.subckt gpio_out\M.*?^\.ends gpio_out\M} $text body]} {
        error "spice/gpio_out.sp holds no subcircuit gpio_out"
    }
    set channel [open $::netlist]
    set defined [lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $channel]] {
        string tolower $name
    }]
    close $channel
    foreach cell {in_buf oe_buf ls_core out_stage ret_stage count_header} {
        if {$cell ni $defined} {
            error "$::netlist holds no subcircuit $cell, which the oe deck needs; list it in the model bench's cells"
        }
    }
    return $body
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
xin1    a1 ring_en ret1 vk1 hold1 dn1 dp1 vdd 0 in_buf
xcore1  dn1 dp1 vdd 0 vdd pg1 ng1 vl1 vk1 vddio 0 ls_core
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
xin4    a4 ring_en4 ret4 vk4 hold4 dn4 dp4 vdd 0 in_buf
vvk4    vk4 0 {$vddio}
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
xcore2  dn2 dp2 vdd 0 vdd pg2 ng2 vl2 vk2 vddio 0 ls_core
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
# Enable and disable on the whole circuit
# ----------------------------------------------------------------------------
# bench/oe_timing.sp's stimulus and loads on the whole gpio_out: oe rises at
# 5 ns and falls at 15 ns through 50 ohm with 100 ps edges, the input of 1
# is high and that of 2 low, and each pin has 2 pF, 1 kohm to the rail
# opposite its driven level and the pad cell's ESD diodes. The counter's
# flip-flops sit behind their header, off with ring_en low. The disable time
# is read from a 0.3 V move, so the cap of 10 ps is a few millivolts of pin
# at the fastest pull.
set subcircuit [gpio_out_subcircuit]
set wave [run_deck oe [subst -nocommands {
$subcircuit
vsrc7   src7 0 pwl(0 0 5n 0 5.1n {$vdd} 15n {$vdd} 15.1n 0)
rsrc7   src7 oe 50
ra1     a1 vdd 50
ra2     a2 0   50
xdut1   a1 oe ring_en pad1 ret1 vdd vddio 0 gpio_out
xdut2   a2 oe ring_en pad2 ret2 vdd vddio 0 gpio_out
cpin1   pad1 0 2p
cpin2   pad2 0 2p
rpull1  pad1 0     1k
rpull2  pad2 vddio 1k
xesdp1  vddio pad1 0 diodevdd_2kv
xesdn1  vddio pad1 0 diodevss_2kv
xesdp2  vddio pad2 0 diodevdd_2kv
xesdn2  vddio pad2 0 diodevss_2kv
xhdr    ring_en vdd vcount 0 count_header
xring1  half1 ret1 0 0 vcount 0 sg13g2_dfrbpq_1
xring2  half2 ret2 0 0 vcount 0 sg13g2_dfrbpq_1
}] {oe pad1 pad2} 10p 25n]
write_file [file join $folder oe.par] "vdd $vdd\nvddio $vddio\n"

# A pin that is not at its driven level when oe falls gets no oe figures,
# and the oe rows read as not measured; the model then runs with its own
# enable and disable times.
set oe_measured 1
if {[catch {
    set oe_times [post::oe_timing $wave [measure::read_params [file join $folder oe.par]]]
} result]} {
    if {![regexp {not at their driven levels|^(oe|pad\d): no (rise|fall) through} $result]} {
        error $result
    }
    puts stderr "oe deck: $result; no oe figures"
    set oe_measured 0
}

# ----------------------------------------------------------------------------
# Pulses on the path
# ----------------------------------------------------------------------------
# High pulses from low, then low pulses from high, one every 6 ns on one
# source. Edges are 100 ps, so a flat top of the width less 100 ps gives a
# 50 % width equal to the pulse width. The spacing covers the glitch bench's
# longest settling, 3.5 ns after a pulse. Every width takes part in the fit,
# the check widths too: near the rejection width the pin width moves by
# 0.2 ns or more for 0.1 ns of input, so the law must be fitted where it is
# judged.
set widths  {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
set checks  {0.6 0.8 1.0}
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
set sweep $widths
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
    foreach polarity {high low} shift [list [expr {$t_fall - $t_rise}] [expr {$t_rise - $t_fall}]] {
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
if {$oe_measured} {
    foreach {name figure} {
            T_ENABLE_HIGH  t_enable_high
            T_ENABLE_LOW   t_enable_low
            T_DISABLE_HIGH t_disable_high
            T_DISABLE_LOW  t_disable_low} {
        lappend lines [format "-Pmodel_delay_tb.%s=%.4f" $name [dict get $oe_times $figure]]
    }
}
write_file [file join $folder gpio_out_delays.txt] "[join $lines \n]\n"

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
set image [file join $folder model_delay_tb.vvp]
set sweep_lines [list \
    [format "-Pmodel_delay_tb.PULSE_FIRST=%.4f" [lindex $widths 0]] \
    [format "-Pmodel_delay_tb.PULSE_STEP=%.4f" [expr {[lindex $widths 1] - [lindex $widths 0]}]] \
    "-Pmodel_delay_tb.PULSE_COUNT=[llength $widths]"]
set index 0
foreach width $widths {
    if {abs($width - [lindex $widths 0] - $index * ([lindex $widths 1] - [lindex $widths 0])) > 1e-6} {
        error "the pulse widths are not evenly spaced, which model_delay_tb.sv expects"
    }
    incr index
}
exec iverilog -g2012 {*}$lines {*}$sweep_lines -o $image \
    [file join $root tb model_delay_tb.sv] [file join $root model gpio_out_model.sv]
set output [exec vvp -n $image]
if {![regexp -line {^model_tpd_rise = (\S+)$} $output -> model_rise]
        || ![regexp -line {^model_tpd_fall = (\S+)$} $output -> model_fall]} {
    error "the model bench in Icarus printed no delays: $output"
}
foreach polarity {high low} {
    foreach width $widths {
        if {![regexp -line "^model_pin_${polarity}_[tag $width] = (\\S+)\$" $output -> value]} {
            error "the model bench in Icarus printed no $polarity pin width for $width ns: $output"
        }
        dict set model_pin_of $polarity $width $value
    }
}
foreach name {t_enable_high t_enable_low t_disable_high t_disable_low} {
    if {![regexp -line "^model_$name = (\\S+)\$" $output -> value]} {
        error "the model bench in Icarus printed no $name: $output"
    }
    set model_oe($name) $value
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
# Enable and disable times, model against transistors, and the worse of
# the two levels of each in percent of the transistors' time
if {$oe_measured} {
    foreach kind {enable disable} {
        foreach level {high low} {
            set name t_${kind}_$level
            set path [dict get $oe_times $name]
            set oe_error($level) [expr {($model_oe($name) - $path) / $path * 100.0}]
            puts [format "%s_path_ns = %.5g" $name $path]
            puts [format "%s_model_ns = %.5g" $name $model_oe($name)]
        }
        puts [format "%s_error_pct = %.5g" $kind [measure::worst $oe_error(high) $oe_error(low)]]
    }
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

# Pin widths at the check widths, and at each check width the worse of the
# two polarities' error in percent of the tolerance
foreach width $checks {
    set worst 0.0
    foreach polarity {high low} {
        set model [dict get $model_pin_of $polarity $width]
        set path  [dict get $pin_of $polarity $width]
        set error [width_error $model $path]
        puts [format "pin_%s_%s_model_ns = %.5g" $polarity [tag $width] $model]
        puts [format "pin_%s_%s_path_ns = %.5g" $polarity [tag $width] $path]
        puts [format "pin_error_%s_%s_pct = %.5g" $polarity [tag $width] $error]
        set worst [expr {max($worst, $error)}]
    }
    puts [format "pin_error_%s_pct = %.5g" [tag $width] $worst]
}

# Pulses of the whole sweep that reach the pin on the transistors (a pin
# width above zero at vddio/2) and that the model drops
set dropped 0
foreach polarity {high low} {
    foreach width $widths {
        if {[dict get $pin_of $polarity $width] > 0 && [dict get $model_pin_of $polarity $width] <= 0} {
            incr dropped
        }
    }
}
puts "pulses_dropped = $dropped"
