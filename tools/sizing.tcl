#!/usr/bin/env tclsh
# ============================================================================
# sizing.tcl  square-law first cut of the level shifter pull-downs
# ============================================================================

package require math::statistics
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid_nm 5

    variable min_length {
        sg13_lv_nmos  0.13e-6
        sg13_lv_pmos  0.13e-6
        sg13_hv_nmos  0.45e-6
        sg13_hv_pmos  0.40e-6
    }

    # corner and supplies
    variable corner        mos_ss
    variable temperature   -40
    variable vdd           1.08
    variable vddio_min     3.0
    variable vddio_max     3.6

    # recipe
    variable margin        3.0
    variable window        0.2
    variable latch_width   0.30e-6
    variable latch_length  1.00e-6
    variable pull_length   0.45e-6
    variable pull_fingers  2
    variable probe_width   10e-6
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc sizing::Number {name value} {
    set text [string trim $value]
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
        error "$name: '$value' is not a finite number"
    }
    if {![measure::is_number $text]} {
        error "$name: '$value' is not a number"
    }
    set number [expr {double($text)}]
    if {abs($number) == Inf} {
        error "$name: '$value' is not a finite number"
    }
    return $number
}

proc sizing::Positive {name value} {
    set number [Number $name $value]
    if {$number <= 0.0} {
        error "$name: $value is not above zero"
    }
    return $number
}

proc sizing::minimum_length {device} {
    variable min_length
    if {![dict exists $min_length $device]} {
        error "device: unknown '$device', expected one of: [join [dict keys $min_length] {, }]"
    }
    return [dict get $min_length $device]
}

# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

# W/L for transconductance gm at drain current I: W/L >= gm^2 / (2 uCox I)
proc sizing::ratio {ucox current gm} {
    set ucox    [Positive uCox $ucox]
    set current [Positive current $current]
    set gm      [Positive gm $gm]
    return [expr {$gm * $gm / (2.0 * $ucox * $current)}]
}

# W in metres for a W/L at length L, each finger rounded up to the grid.
# A width that lands on a grid point within float noise stays there, so
# 20 x 0.15 um gives 3.000 um and not 3.005 um.
proc sizing::width {device ratio length {fingers 1}} {
    variable grid_nm
    set ratio  [Positive W/L $ratio]
    set length [Positive length $length]
    set least  [minimum_length $device]
    if {$length < $least * (1.0 - 1e-9)} {
        error [format "length: %.3f um is below the %.2f um minimum of %s" \
            [expr {$length * 1e6}] [expr {$least * 1e6}] $device]
    }
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "fingers: '$fingers' is not a whole number of at least 1"
    }

    set finger_nm [expr {$ratio * $length * 1e9 / $fingers}]
    set steps [expr {entier(ceil($finger_nm / $grid_nm - 1e-6))}]
    if {$steps < 1} {
        set steps 1
    }
    return [expr {$steps * $grid_nm * $fingers / 1e9}]
}

# uCox and Vth from a least-squares line through sqrt(Id) against Vgs of a
# saturated device of known W/L.
proc sizing::fit_square_law {voltages currents ratio} {
    set ratio [Positive W/L $ratio]
    if {[llength $voltages] < 3 || [llength $voltages] != [llength $currents]} {
        error "fit: needs at least three voltage and current pairs"
    }
    set roots {}
    foreach current $currents {
        lappend roots [expr {sqrt(abs([Number current $current]))}]
    }
    lassign [math::statistics::linear-model $voltages $roots] intercept slope
    if {$slope <= 0.0} {
        error "fit: sqrt(Id) does not rise with Vgs"
    }
    set ucox [expr {2.0 * $slope * $slope / $ratio}]
    set vth  [expr {-$intercept / $slope}]
    return [list $ucox $vth]
}

proc sizing::saturation_current {ucox ratio overdrive} {
    if {$overdrive <= 0.0} {
        error "overdrive: [format %.3f $overdrive] V leaves the device off"
    }
    return [expr {0.5 * $ucox * $ratio * $overdrive * $overdrive}]
}

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

proc sizing::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing::Spice {folder deck output} {
    file delete -force [file join $folder $output]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$status || ![file isfile [file join $folder $output]]} {
        error "ngspice $deck failed, see [file join $folder $log]: $message"
    }
}

# The kit's .spiceinit loads the PSP models from PDK_ROOT and PDK.
proc sizing::Prepare {folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit] $folder
}

# ----------------------------------------------------------------------------
# Device fit
# ----------------------------------------------------------------------------

# Both devices are diode-connected, so they stay saturated over the sweep.
# Each line is fitted over the window just below its own operating gate
# voltage, so it reproduces the current there. At 3.6 V the pmos current is
# nearly linear in Vgs, which leaves its fitted Vth close to zero. That value
# only places the line and is not the device threshold.
proc sizing::extract {folder} {
    variable corner
    variable temperature
    variable vdd
    variable vddio_max
    variable window
    variable probe_width
    variable pull_length
    variable latch_width
    variable latch_length

    set deck [format {* hv device fit at %s, %s C
.lib cornerMOShv.lib %s
.temp %s

vgn  gn 0 0
xn   gn gn 0 0 sg13_hv_nmos w=%.2fu l=%.2fu ng=1
vgp  gp 0 0
xp   gp gp 0 0 sg13_hv_pmos w=%.2fu l=%.2fu ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgn %.3f %.3f 0.01
let id = -i(vgn)
wrdata hv_nmos.dat id
dc vgp %.3f %.3f -0.01
let id = i(vgp)
wrdata hv_pmos.dat id
.endc
.end
} $corner $temperature $corner $temperature \
        [expr {$probe_width * 1e6}] [expr {$pull_length * 1e6}] \
        [expr {$latch_width * 1e6}] [expr {$latch_length * 1e6}] \
        [expr {$vdd - $window}] $vdd \
        [expr {-($vddio_max - $window)}] [expr {-$vddio_max}]]
    Write [file join $folder hv_fit.sp] $deck
    Spice $folder hv_fit.sp hv_pmos.dat

    set fits {}
    foreach {device data ratio} [list \
            sg13_hv_nmos hv_nmos.dat [expr {$probe_width / $pull_length}] \
            sg13_hv_pmos hv_pmos.dat [expr {$latch_width / $latch_length}]] {
        set voltages {}
        set currents {}
        foreach line [lrange [split [Read [file join $folder $data]] "\n"] 1 end] {
            if {[llength $line] == 2} {
                lappend voltages [expr {abs([lindex $line 0])}]
                lappend currents [lindex $line 1]
            }
        }
        dict set fits $device [fit_square_law $voltages $currents $ratio]
    }
    return $fits
}

# ----------------------------------------------------------------------------
# First-cut sizes
# ----------------------------------------------------------------------------

# The pull-down must sink margin times the latch pmos current at the lowest
# gate drive. The pmos current is taken saturated at vddio_max, which bounds
# what it can deliver during the contention.
proc sizing::first_cut {fits} {
    variable vdd
    variable vddio_max
    variable margin
    variable latch_width
    variable latch_length
    variable pull_length
    variable pull_fingers

    lassign [dict get $fits sg13_hv_nmos] ucox_n vth_n
    lassign [dict get $fits sg13_hv_pmos] ucox_p vth_p

    set latch_current [saturation_current $ucox_p \
        [expr {$latch_width / $latch_length}] [expr {$vddio_max - $vth_p}]]
    set pull_current [expr {$margin * $latch_current}]
    set overdrive [expr {$vdd - $vth_n}]
    if {$overdrive <= 0.0} {
        error [format "vdd %.2f V is below the %.3f V threshold of sg13_hv_nmos" $vdd $vth_n]
    }
    set gm [expr {2.0 * $pull_current / $overdrive}]
    set pull_ratio [ratio $ucox_n $pull_current $gm]
    set pull_width [width sg13_hv_nmos $pull_ratio $pull_length $pull_fingers]

    return [dict create \
        latch_current $latch_current \
        pull_current  $pull_current \
        overdrive     $overdrive \
        gm            $gm \
        ratio         $pull_ratio \
        width         $pull_width \
        length        $pull_length \
        fingers       $pull_fingers]
}

# Copy of spice/lvl_up.sp with only the two pull-downs resized.
proc sizing::write_shifter {path sizes} {
    variable root
    variable vdd
    set text [Read [file join $root spice lvl_up.sp]]
    set device [format "w=%.3fu l=%.2fu ng=%d" \
        [expr {[dict get $sizes width] * 1e6}] \
        [expr {[dict get $sizes length] * 1e6}] [dict get $sizes fingers]]
    set count [regsub -all -line \
        {^(xpd_[ab]\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_nmos\s+)w=\S+\s+l=\S+\s+ng=\S+} \
        $text "\\1$device" text]
    if {$count != 2} {
        error "spice/lvl_up.sp: found $count pull-down lines, expected xpd_a and xpd_b"
    }
    regsub -line {^\* Sized by contention.*\n\* about .* uA .*$} $text \
        [format "* First cut from tools/sizing.tcl: %.0f uA at %.2f V gate drive." \
            [expr {[dict get $sizes pull_current] * 1e6}] $vdd] text
    regsub -line {^\* lvl_up\.sp .*$} $text \
        "* lvl_up_first_cut.sp  lvl_up with first-cut pull-downs" text
    Write $path $text
}

# ----------------------------------------------------------------------------
# Delay bench
# ----------------------------------------------------------------------------

proc sizing::write_bench {path shifter data} {
    variable corner
    variable temperature
    variable vdd
    variable vddio_min
    set deck [format {* sizing bench: lvl_up between in_buf and predrv at %s, %s C
.lib cornerMOShv.lib %s
.lib cornerMOSlv.lib %s
.include ../../spice/in_buf.sp
.include %s
.include ../../spice/predrv.sp
.temp %s
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and source
* ----------------------------------------------------------------------------
vvdd    vdd     0 %.2f
vvddio  vddio   0 %.2f
vsrc    src     0 pwl(0 0 2n 0 2.1n %.2f 12n %.2f 12.1n 0)
rsrc    src     a 50
ven     ring_en 0 0
vret    ret     0 0

* vdd is up, so the forcing devices of lvl_up and predrv are held off, and
* the pin is enabled.
vlow    vdd_low 0 0
vok     vdd_ok  vddio 0

* ----------------------------------------------------------------------------
* Shifter between its driver and its load
* ----------------------------------------------------------------------------
xin     a ring_en ret vdd_ok hold dn dp vdd 0 in_buf
xlvl    dp dn vdd_low vddio sa sb vddio 0 lvl_up
xpre    sa sb vddio 0 vddio pg ng vddio 0 predrv

* Wire loads as in gpio_out. The out_stage gates are lumped at the 0.32 pF
* and 0.15 pF that predrv was sized for.
cw_a    a   0 2f
cw_dn   dn  0 2f
cw_dp   dp  0 2f
cw_pg   pg  0 30f
cw_ng   ng  0 30f
cg_pg   pg  0 0.32p
cg_ng   ng  0 0.15p

.control
set num_threads=1
tran 1p 22n
set wr_singlescale
set wr_vecnames
wrdata %s a dn dp sa sb
.endc
.end
} $corner $temperature $corner $corner $shifter $temperature \
        $vdd $vddio_min $vdd $vdd $data]
    Write $path $deck
}

# Per input edge: delay from a at vdd/2 to sa and sb at vddio/2, and whether
# the pair ended up flipped (falling node below 10 %, rising above 90 %).
proc sizing::measure_edges {path} {
    variable vdd
    variable vddio_min
    set wave [measure::read_waves $path]
    set half [expr {$vddio_min / 2.0}]
    set end  [lindex [dict get $wave time] end]

    set rise [measure::cross $wave a [expr {$vdd / 2.0}] rise]
    set fall [measure::cross $wave a [expr {$vdd / 2.0}] fall $rise]
    set result {}
    foreach {edge start stop low high} [list \
            rise $rise [expr {$fall - 0.1e-9}] sa sb \
            fall $fall $end                    sb sa] {
        set t_low  [lindex [measure::crossings $wave $low  $half fall $start $stop] 0]
        set t_high [lindex [measure::crossings $wave $high $half rise $start $stop] 0]
        set v_low  [measure::value_at $wave $low  $stop]
        set v_high [measure::value_at $wave $high $stop]
        set flipped [expr {$t_low ne "" && $t_high ne ""
            && $v_low < 0.1 * $vddio_min && $v_high > 0.9 * $vddio_min}]
        set entry [dict create flipped $flipped low $low high $high]
        if {$t_low ne ""} {
            dict set entry delay_low [expr {$t_low - $start}]
        }
        if {$t_high ne ""} {
            dict set entry delay_high [expr {$t_high - $start}]
        }
        if {$t_low ne "" && $t_high ne ""} {
            dict set entry delay [expr {max($t_low, $t_high) - $start}]
        }
        dict set result $edge $entry
    }
    return $result
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc sizing::Ns {entry key} {
    if {![dict exists $entry $key]} {
        return "none"
    }
    return [format %.3f [expr {[dict get $entry $key] * 1e9}]]
}

proc sizing::report {fits sizes first design} {
    variable vdd
    variable vddio_min
    variable vddio_max
    variable margin

    puts "hv device fit, sqrt(Id) against Vgs, ss, -40 C"
    puts [format "  %-14s %10s %14s %8s" device Vgs_V uCox_uA/V2 Vth_V]
    foreach {device top} [list sg13_hv_nmos $vdd sg13_hv_pmos $vddio_max] {
        lassign [dict get $fits $device] ucox vth
        puts [format "  %-14s %10.2f %14.1f %8.3f" $device $top [expr {$ucox * 1e6}] $vth]
    }

    puts ""
    puts "first-cut pull-downs xpd_a and xpd_b"
    puts [format "  %-34s %10.1f uA" "latch pmos current at [format %.1f $vddio_max] V" \
        [expr {[dict get $sizes latch_current] * 1e6}]]
    puts [format "  %-34s %10.1f uA" "pull-down current, margin [format %.1f $margin]" \
        [expr {[dict get $sizes pull_current] * 1e6}]]
    puts [format "  %-34s %10.3f V"  "overdrive at [format %.2f $vdd] V" [dict get $sizes overdrive]]
    puts [format "  %-34s %10.3f mS" "gm" [expr {[dict get $sizes gm] * 1e3}]]
    puts [format "  %-34s %10.2f"    "W/L" [dict get $sizes ratio]]
    puts [format "  %-34s %10s"      "size" [format "w=%.3fu l=%.2fu ng=%d" \
        [expr {[dict get $sizes width] * 1e6}] [expr {[dict get $sizes length] * 1e6}] \
        [dict get $sizes fingers]]]

    puts ""
    puts [format "delay from a at 50 %% to vddio/2, ss, -40 C, vdd %.2f V, vddio %.1f V" $vdd $vddio_min]
    puts [format "  %-6s %-6s %12s %12s %10s %8s" edge node first_ns design_ns miss_ns miss_%]
    foreach edge {rise fall} {
        set one [dict get $first  $edge]
        set two [dict get $design $edge]
        foreach {key node} [list delay_low [dict get $one low] delay_high [dict get $one high]] {
            puts [format "  %-6s %-6s %12s %12s %10s %8s" a_$edge $node \
                [Ns $one $key] [Ns $two $key] {*}[Miss $one $two $key]]
        }
    }

    puts ""
    puts "flip, both nodes past vddio/2 and settled"
    puts [format "  %-6s %-16s %-16s %10s %8s" edge first-cut design miss_ns miss_%]
    foreach edge {rise fall} {
        set one [dict get $first  $edge]
        set two [dict get $design $edge]
        puts [format "  %-6s %-16s %-16s %10s %8s" a_$edge \
            [Flip $one] [Flip $two] {*}[Miss $one $two delay]]
    }
}

proc sizing::Miss {one two key} {
    if {![dict exists $one $key] || ![dict exists $two $key]} {
        return {none none}
    }
    set miss [expr {[dict get $one $key] - [dict get $two $key]}]
    return [list [format %+.3f [expr {$miss * 1e9}]] \
        [format %+.1f [expr {100.0 * $miss / [dict get $two $key]}]]]
}

proc sizing::Flip {entry} {
    if {![dict get $entry flipped]} {
        return "no"
    }
    return "yes, [Ns $entry delay] ns"
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc sizing::main {} {
    variable root
    set folder [file join $root build sizing]
    Prepare $folder

    set fits  [extract $folder]
    set sizes [first_cut $fits]
    write_shifter [file join $folder lvl_up_first_cut.sp] $sizes

    set results {}
    foreach {name shifter} {
        first_cut lvl_up_first_cut.sp
        design    ../../spice/lvl_up.sp
    } {
        write_bench [file join $folder tb_$name.sp] $shifter $name.dat
        Spice $folder tb_$name.sp $name.dat
        dict set results $name [measure_edges [file join $folder $name.dat]]
    }

    report $fits $sizes [dict get $results first_cut] [dict get $results design]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
