#!/usr/bin/env tclsh
# ============================================================================
# test_measure.tcl  tests of the waveform measurements and post.tcl
# ============================================================================

package require fileutil

set here [file dirname [file normalize [info script]]]
set post [file join $here post.tcl]
source $post

set scratch [fileutil::maketempdir -prefix measure_test_]
set passed 0
set failed 0

# ----------------------------------------------------------------------------
# Test helpers
# ----------------------------------------------------------------------------

proc pass {} {
    incr ::passed
}

proc fail {name detail} {
    incr ::failed
    puts "FAIL $name: $detail"
}

# Script must return true.
proc check {name script} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {[string is true -strict $result]} {
        pass
    } else {
        fail $name "false: $script"
    }
}

# Script must return a number within tolerance of expected.
proc near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {![string is double -strict $result]} {
        fail $name "got '$result', not a number"
    } elseif {abs($result - $expected) > $tolerance} {
        fail $name "got $result, expected $expected +- $tolerance"
    } else {
        pass
    }
}

# Script must raise an error matching pattern.
proc fails {name script {pattern *}} {
    if {![catch {uplevel #0 $script} result]} {
        fail $name "no error, returned '$result'"
    } elseif {![string match -nocase $pattern $result]} {
        fail $name "error '$result' does not match '$pattern'"
    } else {
        pass
    }
}

# ----------------------------------------------------------------------------
# Synthetic files
# ----------------------------------------------------------------------------

proc pwl {points times} {
    set count [expr {[llength $points] / 2}]
    set i 0
    set values {}
    foreach time $times {
        while {$i < $count - 1 && $time >= [lindex $points [expr {2 * $i + 2}]]} {
            incr i
        }
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] t0 v0 t1 v1
        if {$time <= $t0 || $i == $count - 1} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Columns as name and breakpoint list {t v t v ...}, written in the layout
# of ngspice wrdata on a grid of step plus every breakpoint.
proc write_waves {path columns {step 50e-12}} {
    set stamps {}
    set end 0.0
    foreach {name points} $columns {
        foreach {time value} $points {
            lappend stamps $time
            set end [expr {max($end, $time)}]
        }
    }
    for {set k 0} {$k * $step <= $end} {incr k} {
        lappend stamps [expr {$k * $step}]
    }
    set times [lsort -real -unique [lmap time $stamps {format %.8e $time}]]

    set header [format " %-15s" time]
    set data [list $times]
    foreach {name points} $columns {
        append header [format " %-15s" $name]
        lappend data [pwl $points $times]
    }
    set channel [open $path w]
    puts $channel $header
    for {set row 0} {$row < [llength $times]} {incr row} {
        set line ""
        foreach column $data {
            append line [format "% .8e " [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc write_params {path params} {
    set text ""
    foreach {name value} $params {
        append text "$name $value\n"
    }
    write_text $path $text
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure '$name' in '$figures'"
    }
    return [dict get $figures $name]
}

# Exit status and output lines of post.tcl run as its own process.
proc run_post {arguments {signoff ""}} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$signoff ne ""} {
        set ::env(SIGNOFF_DIR) $signoff
    }
    set capture [file join $::scratch post.out]
    set status 0
    if {[catch {exec [info nameofexecutable] $::post {*}$arguments >$capture 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $capture r]
    set output [string trimright [read $channel] "\n"]
    close $channel
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status [split $output "\n"]]
}

# A run that must fail with one error line and no figure.
proc post_fails {name arguments {pattern *}} {
    lassign [run_post $arguments] status lines
    if {$status != 1} {
        fail $name "exit status $status, output '[join $lines |]'"
    } elseif {[llength $lines] != 1 || ![string match "error: *" [lindex $lines 0]]} {
        fail $name "output '[join $lines |]' is not one error line"
    } elseif {![string match -nocase "error: $pattern" [lindex $lines 0]]} {
        fail $name "'[lindex $lines 0]' does not match '$pattern'"
    } else {
        pass
    }
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

set base [folder reader]
set good [file join $base good.dat]
write_text $good [join {
    " time            v(A)            V(PAD)          Arm_B           i(vdd)          "
    " 0.00000000e+00  0.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e-03 "
    " 1.00000000e-09  1.00000000e+00  0.00000000e+00  2.00000000e+00 -3.00000000e-03 "
    " 2.00000000e-09  1.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e-03 "
    ""
} "\n"]
set wave [measure::read_waves $good]

check "column names normalised" {
    expr {[dict keys [dict get $wave columns]] eq {time a pad arm_b i(vdd)}}
}
check "time column" {
    expr {[dict get $wave time] eq {0.00000000e+00 1.00000000e-09 2.00000000e-09}}
}

proc bad_waves {name text pattern} {
    set path [file join $::base $name.dat]
    write_text $path $text
    fails "reader rejects $name" [list measure::read_waves $path] $pattern
}
set header " time            v(a)\n"
bad_waves empty       "\n\n"                                        "*empty*"
bad_waves no_header   " 0.0e+00 1.0e+00\n 1.0e-09 2.0e+00\n"        "*no header*"
bad_waves header_only $header                                       "*0 data rows*"
bad_waves one_row     "$header 0.0e+00 1.0e+00\n"                   "*1 data rows*"
bad_waves word        "$header 0.0e+00 1.0e+00\n 1.0e-09 abc\n"     "*:3: 'abc' is not a number"
bad_waves nan         "$header 0.0e+00 1.0e+00\n 1.0e-09 nan\n"     "*:3: 'nan' is not a number"
bad_waves octal       "$header 0.0e+00 1.0e+00\n 1.0e-09 010\n"     "*:3: '010' is not a number"
bad_waves two_points  "$header 0.0e+00 1.0e+00\n 1.0e-09 1.2.3\n"   "*:3: '1.2.3' is not a number"
bad_waves short_row   "$header 0.0e+00 1.0e+00\n 1.0e-09\n"         "*:3: 1 fields, header has 2"
bad_waves long_row    "$header 0.0e+00 1.0e+00 2.0e+00\n"           "*:2: 3 fields, header has 2"
bad_waves same_time   "$header 1.0e-09 1.0e+00\n 1.0e-09 2.0e+00\n" "*:3: time * does not increase"
bad_waves time_back   "$header 2.0e-09 1.0e+00\n 1.0e-09 2.0e+00\n" "*:3: time * does not increase"
bad_waves no_time     " v(a) v(b)\n 0.0e+00 1.0e+00\n 1.0e-09 2.0e+00\n" "*not time"
bad_waves twice       " time v(a) A\n 0 1 2\n 1e-9 1 2\n"           "*column 'a' appears twice"

fails "reader rejects a missing file" {
    measure::read_waves [file join $base absent.dat]
} "*no such file"
fails "missing column" {
    measure::column $wave arm
} "*no column 'arm'"

set good [file join $base good.par]
write_text $good "vdd 1.2\n\nvddio 3.3e+00\nNBits 16\n"
set params [measure::read_params $good]
check "parameters" {
    expr {[measure::param $params vdd] == 1.2 && [measure::param $params vddio] == 3.3
          && [measure::param $params nbits] == 16}
}
fails "missing parameter" {
    measure::param $params bit_ns
} "*no parameter 'bit_ns'"

proc bad_params {name text pattern} {
    set path [file join $::base $name.par]
    write_text $path $text
    fails "parameters reject $name" [list measure::read_params $path] $pattern
}
bad_params empty      ""                        "*empty*"
bad_params word_value "vdd 1.2\nvddio high\n"   "*:2: expected 'name value'*"
bad_params three      "vdd 1.2 V\n"             "*:1: expected 'name value'*"
bad_params comment    "# rails\nvdd 1.2\n"      "*:1: expected 'name value'*"
bad_params twice      "vdd 1.2\nvdd 1.3\n"      "*:2: parameter 'vdd' given twice"

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

set path [file join $base ramp.dat]
write_waves $path {
    x {0 0 1e-9 0 2e-9 1 4e-9 1 5e-9 0 6e-9 0 7e-9 1}
    y {0 1 3e-9 1 3.5e-9 0}
} 100e-12
set wave [measure::read_waves $path]

near "cross rise"          {measure::cross $wave x 0.25 rise}          1.25e-9 1e-15
near "cross fall"          {measure::cross $wave x 0.25 fall}          4.75e-9 1e-15
near "cross after a time"  {measure::cross $wave x 0.5 rise 2e-9}      6.5e-9  1e-15
near "cross after a time within a step" {
    measure::cross $wave x 0.25 rise 1.27e-9
} 6.25e-9 1e-15
fails "cross with none"    {measure::cross $wave x 0.5 fall 5e-9}      "x: no fall through 0.5*"
fails "cross direction"    {measure::cross $wave x 0.5 up}             "*not rise or fall"
check "crossings" {
    set found [measure::crossings $wave x 0.5 rise]
    expr {[llength $found] == 2 && abs([lindex $found 1] - 6.5e-9) < 1e-15}
}
check "crossings in a span" {
    expr {[llength [measure::crossings $wave x 0.5 rise 0 5e-9]] == 1}
}
check "crossings end within a step" {
    expr {[llength [measure::crossings $wave x 0.45 rise 0 1.43e-9]] == 0}
}
near "value between points" {measure::value_at $wave x 1.234e-9}      0.234   1e-9
fails "value outside data"  {measure::value_at $wave x 8e-9}          "*outside the data*"
near "average of a ramp"    {measure::average $wave x 1e-9 2e-9}      0.5     1e-12
near "average across edges" {measure::average $wave x 1.5e-9 4.5e-9} [expr {2.75 / 3}]  1e-12
near "average combination"  {measure::average $wave {2 x -1 y} 0 3e-9} [expr {2 * 1.5 / 3 - 1}] 1e-12
fails "average empty span"  {measure::average $wave x 2e-9 2e-9}      "*empty span"
near "overlap" {
    measure::overlap $wave {x above 0.5} {y above 0.5}
} 1.75e-9 1e-15
near "overlap below" {
    measure::overlap $wave {x below 0.5} {y below 0.5}
} 2e-9 1e-15
check "overlap of disjoint conditions is zero" {
    expr {[measure::overlap $wave {x above 0.5} {x below 0.25}] == 0.0}
}
fails "overlap condition" {measure::overlap $wave {x over 0.5} {y above 0.5}} "*above|below*"
fails "overlap of one condition" {measure::overlap $wave {x above 0.5}} "*two conditions*"
near "longest of one interval" {
    measure::longest $wave {x above 0.5} {y above 0.5}
} 1.75e-9 1e-15
near "longest of two intervals" {
    measure::longest $wave {x above 0.5} {y below 2}
} 3e-9 1e-15
check "intervals joined across samples" {
    expr {[llength [measure::intervals $wave {x above 0.5} {y below 2}]] == 2}
}
check "longest of disjoint conditions is zero" {
    expr {[measure::longest $wave {x above 0.5} {x below 0.25}] == 0.0}
}
check "overlap of three conditions within two" {
    set two   [measure::overlap $wave {x above 0.5} {y above 0.5}]
    set three [measure::overlap $wave {x above 0.5} {y above 0.5} {x below 0.75}]
    expr {$three > 0 && $three < $two}
}

# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

# A high pulse through 1.65 V from 1.1 to 2.0 ns, a bump to 1.0 V at 4.2 ns,
# a low pulse from 7.1 to 7.7 ns and a last rise at 9.1 ns that stays high.
set path [file join $base pulses.dat]
write_waves $path {
    p {0 0 1.0e-9 0 1.2e-9 3.3 1.9e-9 3.3 2.1e-9 0 4.0e-9 0 4.2e-9 1.0 4.4e-9 0
       6.0e-9 0 6.2e-9 3.3 7.0e-9 3.3 7.2e-9 0 7.6e-9 0 7.8e-9 3.3 8.5e-9 3.3
       8.7e-9 0 9.0e-9 0 9.2e-9 3.3 10e-9 3.3}
} 100e-12
set wave [measure::read_waves $path]

near "pulse_width high"      {measure::pulse_width $wave p 1.65 high 0 3.5e-9}      0.9e-9 1e-15
near "pulse_width low"       {measure::pulse_width $wave p 1.65 low 5.5e-9 8.0e-9}  0.6e-9 1e-15
near "pulse_width under the level" {measure::pulse_width $wave p 1.65 high 3.5e-9 5.5e-9} 0.0 0.0
fails "pulse_width of the other polarity" {
    measure::pulse_width $wave p 1.65 low 0 3.5e-9
} "p: low pulse from 2e-09 s does not return*"
fails "pulse_width that does not return" {
    measure::pulse_width $wave p 1.65 high 8.8e-9 10e-9
} "p: high pulse from * does not return*"
fails "pulse_width polarity" {measure::pulse_width $wave p 1.65 up 0 3.5e-9} "*not high or low"
fails "pulse_width past the data" {measure::pulse_width $wave p 1.65 high 0 12e-9} "*outside the data*"
fails "pulse_width missing column" {measure::pulse_width $wave q 1.65 high 0 3.5e-9} "*no column 'q'"

near "extreme of a pulse"    {measure::extreme $wave p max 0 3.5e-9}           3.3 1e-12
near "extreme of a bump"     {measure::extreme $wave p max 3.5e-9 5.5e-9}      1.0 1e-12
near "extreme of a low pulse" {measure::extreme $wave p min 5.5e-9 8.0e-9}     0.0 1e-12
near "extreme within a step" {measure::extreme $wave p max 4.05e-9 4.15e-9}    0.75 1e-9
fails "extreme sense"        {measure::extreme $wave p peak 0 3.5e-9}          "*not max or min"
fails "extreme empty span"   {measure::extreme $wave p max 3e-9 3e-9}          "*empty span"

near "threshold between two widths" {
    measure::threshold {0.3 0.4 0.5} {0.1 1.0 2.0} 1.65
} 0.465 1e-12
near "threshold at its first crossing" {
    measure::threshold {0.3 0.4 0.5 0.6} {0.1 2.0 1.0 2.5} 1.65
} [expr {0.3 + 1.55 / 1.9 * 0.1}] 1e-12
fails "threshold never reached" {measure::threshold {0.3 0.4} {0.1 1.0} 1.65} "*no width up to 0.4*"
fails "threshold reached at once" {measure::threshold {0.3 0.4} {2.0 3.0} 1.65} "*already reaches*"
fails "threshold with a response missing" {measure::threshold {0.3 0.4 0.5} {0.1 2.0} 1.65} "*two or more*"
fails "threshold with a garbled response" {measure::threshold {0.3 0.4} {0.1 2,0} 1.65} "*'2,0' is not a number"
fails "threshold with widths out of order" {measure::threshold {0.4 0.3} {0.1 2.0} 1.65} "*do not ascend*"

check "ramp_fit of a falling line" {
    lassign [measure::ramp_fit {0.1 0.2 0.4} {0.32 0.24 0.08}] start span
    expr {abs($start - 0.4) < 1e-12 && abs($span - 0.5) < 1e-12}
}
check "ramp_fit of a rising line" {
    expr {[measure::ramp_fit {0.1 0.2} {0.1 0.2}] eq {0 0}}
}
check "ramp_fit of one point" {
    expr {[measure::ramp_fit {0.1} {0.3}] eq {0 0}}
}
fails "ramp_fit with a value missing" {measure::ramp_fit {0.1 0.2} {0.3}} "*2 x values and 1 y values"
fails "ramp_fit with a garbled value" {measure::ramp_fit {0.1 0.2} {0.3 x}} "*'x' is not a number"

near "worst, larger first"   {measure::worst -3.0 2.0}  -3.0 0.0
near "worst, larger second"  {measure::worst 2.0 -3.0}  -3.0 0.0
near "worst, positive first" {measure::worst 1.5 -0.5}  1.5  0.0
near "worst, positive second" {measure::worst -0.5 1.5} 1.5  0.0
fails "worst with a value missing" {measure::worst 1.5 {}} "*'' is not a number"
fails "worst with a garbled value" {measure::worst 1.5 nan} "*'nan' is not a number"

# ----------------------------------------------------------------------------
# Delay bench
# ----------------------------------------------------------------------------

# Input edges cross vdd/2 at 1.05 and 6.05 ns. The pin crosses vddio/2
# 1.234 ns and 0.987 ns later, with 20 to 80 percent times of 0.3 and
# 0.25 ns. Dead time is +45 ps rising and -30 ps falling. The cut gates fall
# below 80 % of vddio while their pull-downs still conduct, for 30 and 38 ps.
proc delay_columns {hold_b hold_a {sa {0 0 9e-9 0}} {sb {0 0 9e-9 0}}} {
    set r 0.5e-9
    set f [expr {0.25e-9 / 0.6}]
    return [list \
        a      {0 0 1.0e-9 0 1.1e-9 1.2 6.0e-9 1.2 6.1e-9 0} \
        pad    [list 0 0 [expr {2.284e-9 - $r / 2}] 0 [expr {2.284e-9 + $r / 2}] 3.3 \
                     [expr {7.037e-9 - $f / 2}] 3.3 [expr {7.037e-9 + $f / 2}] 0] \
        pg     {0 3.3 1.405e-9 3.3 1.505e-9 0 6.3e-9 0 6.4e-9 3.3} \
        ng     {0 3.3 1.3e-9 3.3 1.4e-9 0 6.33e-9 0 6.43e-9 3.3} \
        dp     {0 0 2.0e-9 0 2.1e-9 1.2 2.5e-9 1.2 2.6e-9 0} \
        dn     {0 0 7.0e-9 0 7.1e-9 1.2} \
        hold_a $hold_a \
        hold_b $hold_b \
        sa     $sa \
        sb     $sb \
        filler {0 0 9e-9 0}]
}
set hold_a {0 3.3 2.5e-9 3.3 2.6e-9 0 5.0e-9 0 5.1e-9 3.3}
set hold_b {0 3.3 6.9e-9 3.3 7.0e-9 0 7.008e-9 0 7.108e-9 3.3}
set delay [folder delay]
write_waves [file join $delay delay.dat] [delay_columns $hold_b $hold_a]
write_params [file join $delay delay.par] {vdd 1.2 vddio 3.3}
set figures [post::run delay $delay]

near "tpd_rise"       {figure $figures tpd_rise}       1.234  1e-3
near "tpd_fall"       {figure $figures tpd_fall}       0.987  1e-3
near "t_rise"         {figure $figures t_rise}         0.3    1e-3
near "t_fall"         {figure $figures t_fall}         0.25   1e-3
near "dead_rise"      {figure $figures dead_rise}      45.0   0.1
near "dead_fall"      {figure $figures dead_fall}      -30.0  0.1
near "assist_overlap" {figure $figures assist_overlap} 68.0   0.1

# Cut gates as before, but each assist gate held high by the opposite node.
set gated [folder delay_gated]
write_waves [file join $gated delay.dat] [delay_columns $hold_b $hold_a {0 3.3 9e-9 3.3} {0 3.3 9e-9 3.3}]
write_params [file join $gated delay.par] {vdd 1.2 vddio 3.3}
check "assist_overlap zero with assist gates high" {
    expr {[figure [post::run delay $gated] assist_overlap] eq "0"}
}

# A cut gate resting at 2.0 V, above half of vddio but below 80 %, conducts
# for the whole 0.5 ns of its pull-down.
set partial [folder delay_partial]
write_waves [file join $partial delay.dat] [delay_columns {0 3.3 9e-9 3.3} {0 2.0 9e-9 2.0}]
write_params [file join $partial delay.par] {vdd 1.2 vddio 3.3}
near "assist_overlap counts a gate below 80 percent" {
    figure [post::run delay $partial] assist_overlap
} 500.0 0.1

# Cut gates falling well clear of their pull-downs.
set hold_a {0 3.3 2.7e-9 3.3 2.8e-9 0 5.0e-9 0 5.1e-9 3.3}
set hold_b {0 3.3 6.7e-9 3.3 6.8e-9 0 6.85e-9 0 6.95e-9 3.3}
set clear [folder delay_clear]
write_waves [file join $clear delay.dat] [delay_columns $hold_b $hold_a]
write_params [file join $clear delay.par] {vdd 1.2 vddio 3.3}
check "assist_overlap exactly zero" {
    expr {[figure [post::run delay $clear] assist_overlap] eq "0"}
}

# ----------------------------------------------------------------------------
# Glitch bench
# ----------------------------------------------------------------------------

# A 0.3 ns high pulse from low at 1 ns, a step high at 10 ns and a 0.5 ns
# low pulse at 14 ns. The NMOS gate dips for 170 ps in the first pulse, and
# the step leaves both output devices off for 270 ps. vddio draws 1 mA until
# 1.15 ns after the first pulse and vdd 20 uA until 1.45 ns after the second.
proc glitch_columns {pad} {
    return [list \
        a      {0 0 1.0e-9 0 1.1e-9 1.2 1.3e-9 1.2 1.4e-9 0 10e-9 0 10.1e-9 1.2
                14e-9 1.2 14.1e-9 0 14.5e-9 0 14.6e-9 1.2} \
        pad    $pad \
        pg     {0 3.3 10.8e-9 3.3 10.85e-9 0} \
        ng     {0 3.3 1.3e-9 3.3 1.35e-9 0 1.5e-9 0 1.55e-9 3.3 10.5e-9 3.3 10.55e-9 0} \
        dp     {0 0} \
        dn     {0 0} \
        hold_a {0 3.3} \
        hold_b {0 3.3} \
        sa     {0 3.3} \
        sb     {0 3.3} \
        ivdd   {0 0 15e-9 0 15.05e-9 20e-6 16e-9 20e-6 16.05e-9 0} \
        ivddio {0 0 1.3e-9 0 1.35e-9 -1e-3 2.5e-9 -1e-3 2.55e-9 0} \
        filler {0 0 22e-9 0}]
}
set pad_good {0 0 10.9e-9 0 11.3e-9 3.3}
set glitch [folder glitch]
write_waves [file join $glitch glitch.dat] [glitch_columns $pad_good]
write_params [file join $glitch glitch.par] {vdd 1.2 vddio 3.3 pulses 2}
set figures [post::run glitch $glitch]

check "glitch errors"         {expr {[figure $figures errors] == 0}}
near  "glitch undriven_ps"    {figure $figures undriven_ps}    270.0 0.1
near  "glitch settle_ns"      {figure $figures settle_ns}      1.45  1e-3
check "glitch assist_overlap" {expr {[figure $figures assist_overlap] eq "0"}}

# The pin sags after the low pulse and is still low 5 ns later.
set sagged [folder glitch_sagged]
write_waves [file join $sagged glitch.dat] [glitch_columns {0 0 10.9e-9 0 11.3e-9 3.3 14.6e-9 3.3 15e-9 1.0}]
write_params [file join $sagged glitch.par] {vdd 1.2 vddio 3.3 pulses 2}
check "glitch counts a pin off its base" {
    expr {[figure [post::run glitch $sagged] errors] == 1}
}

set missing [folder glitch_missing]
write_waves [file join $missing glitch.dat] [glitch_columns $pad_good]
write_params [file join $missing glitch.par] {vdd 1.2 vddio 3.3 pulses 3}
fails "glitch pulse count" {post::run glitch $missing} "a: 2 pulses found, the bench drives 3"

# ----------------------------------------------------------------------------
# Duty-cycle distortion bench
# ----------------------------------------------------------------------------

# Pin with one high and low width pair per list entry, at 5 ns bits. The
# two pairs in the first four bits are far off and must be skipped.
proc dcd_folder {name shifts} {
    set bit 5e-9
    set edge 0.1e-9
    set time 2e-9
    set points [list 0 0 $time 0]
    foreach shift [list 1e-9 -1e-9 {*}$shifts] {
        set high [expr {$bit + $shift}]
        lappend points [expr {$time + $edge}] 3.3
        set time [expr {$time + $high}]
        lappend points $time 3.3 [expr {$time + $edge}] 0
        set time [expr {$time + 2 * $bit - $high}]
        lappend points $time 0
    }
    lappend points [expr {$time + $edge}] 3.3 [expr {$time + $bit}] 3.3
    set path [folder $name]
    write_waves [file join $path dcd.dat] [list a {0 0 1e-9 0} pad $points]
    write_params [file join $path dcd.par] {vdd 1.2 vddio 3.3 bit_ns 5}
    return $path
}
near "dcd_pct worst pair first" {
    figure [post::run dcd [dcd_folder dcd_first {0.3e-9 -0.1e-9 0.05e-9 0.1e-9}]] dcd_pct
} 6.0 1e-3
near "dcd_pct worst pair last" {
    figure [post::run dcd [dcd_folder dcd_last {0.05e-9 -0.1e-9 0.1e-9 -0.4e-9}]] dcd_pct
} -8.0 1e-3
fails "dcd_pct needs two pairs" {
    post::run dcd [dcd_folder dcd_short {0.1e-9}]
} "*1 complete high and low pairs*"

# ----------------------------------------------------------------------------
# Pattern and ring bench
# ----------------------------------------------------------------------------

# Bits of 10 ns from 5 ns, pin 6 ns behind the input. The ring runs at
# 1 ns before the span and 2 ns inside it, where ret crosses 0.2 ns after
# each pin edge.
proc bit_points {pattern count level delay} {
    set points [list 0 0]
    set previous 0
    for {set k 0} {$k < $count} {incr k} {
        set bit [expr {($pattern >> $k) & 1}]
        if {$bit != $previous} {
            set time [expr {5e-9 + $k * 10e-9 + $delay}]
            lappend points $time [expr {$previous * $level}] \
                [expr {$time + 0.1e-9}] [expr {$bit * $level}]
            set previous $bit
        }
    }
    return $points
}

proc func_folder {name args} {
    set options [dict merge {
        input 178 pin 178 pattern 178 code 100 done 1.2 ring_end 200e-9 still_from 100.15
    } $args]
    dict with options {}
    set ret {0 0}
    for {set time 60e-9} {$time < 99e-9} {set time [expr {$time + 1e-9}]} {
        lappend ret [expr {$time + 0.5e-9}] 0 [expr {$time + 0.6e-9}] 1.2 \
            [expr {$time + 1.0e-9}] 1.2 [expr {$time + 1.1e-9}] 0
    }
    for {set time 100e-9} {$time < $ring_end - 1e-12} {set time [expr {$time + 2e-9}]} {
        lappend ret [expr {$time + 0.5e-9}] 0 [expr {$time + 0.6e-9}] 1.2 \
            [expr {$time + 1.5e-9}] 1.2 [expr {$time + 1.6e-9}] 0
    }
    set pad [bit_points $pin 8 3.3 6e-9]
    for {set time 100e-9} {$time < 200e-9 - 1e-12} {set time [expr {$time + 2e-9}]} {
        lappend pad [expr {$time + 0.3e-9}] 3.3 [expr {$time + 0.4e-9}] 0 \
            [expr {$time + 1.3e-9}] 0 [expr {$time + 1.4e-9}] 3.3
    }
    set columns [list \
        a    [bit_points $input 8 1.2 0] \
        pad  $pad \
        ret  $ret \
        done [list 0 0 240e-9 0 241e-9 $done 260e-9 $done]]
    for {set k 0} {$k < 12} {incr k} {
        lappend columns code$k [list 0 [expr {(($code >> $k) & 1) * 1.2}]]
    }
    set path [folder $name]
    write_waves [file join $path func.dat] $columns 1e-9
    write_params [file join $path func.par] [list vdd 1.2 vddio 3.3 bit_ns 10 t0_ns 5 \
        nbits 8 pattern $pattern ring_from_ns 100 ring_to_ns 200 window_ns 401 read_ns 250 \
        still_from_ns $still_from still_to_ns 100.45]
    return $path
}

set figures [post::run func [func_folder func_good]]
check "func passes a good run"     {expr {[figure $figures errors] == 0}}
check "func reads the code"        {expr {[figure $figures code] == 100}}
near  "func ring period"           {figure $figures t_ret} 2.0 1e-6
near  "func ret share"             {figure $figures ret_share_pct} 20.0 1e-3
check "func code 0.75 off passes"  {
    expr {[figure [post::run func [func_folder func_near code 101]] errors] == 0}
}
check "func code 1.25 off fails"   {
    expr {[figure [post::run func [func_folder func_far code 99]] errors] == 1}
}
check "func counts a broken input" {
    expr {[figure [post::run func [func_folder func_input input 186]] errors] == 1}
}
check "func counts a wrong pin bit" {
    expr {[figure [post::run func [func_folder func_pin pin 146]] errors] == 1}
}
check "func counts input and pin"  {
    expr {[figure [post::run func [func_folder func_pattern pattern 179]] errors] == 2}
}
check "func counts a stopped ring" {
    expr {[figure [post::run func [func_folder func_ring ring_end 104e-9]] errors] == 1}
}
check "func counts done low"       {
    expr {[figure [post::run func [func_folder func_done done 0.3]] errors] == 1}
}
check "func counts ret moving while the ring should stand still" {
    expr {[figure [post::run func [func_folder func_still still_from 99.2]] errors] == 2}
}
check "func gives no share for a stopped ring" {
    expr {![dict exists [post::run func [func_folder func_stopped ring_end 104e-9]] ret_share_pct]}
}

# ----------------------------------------------------------------------------
# Ring bench
# ----------------------------------------------------------------------------

# The pin falls at the start of each period and rises half a period later,
# and ret crosses rise and fall seconds after them. Edges are linear, so
# each crossing sits at the middle of its ramp. The ret edges of the cycle
# numbered skip are left out, and shift moves every ret edge.
proc ring_folder {name args} {
    set options [dict merge {
        period 2e-9 rise 0.3e-9 fall -0.05e-9 skip -1 shift 0 window 10241
    } $args]
    dict with options {}
    set pad {0 3.3}
    set ret {0 0}
    set k 0
    for {set time 10e-9} {$time < 70e-9} {set time [expr {$time + $period}]} {
        set back [expr {$time + $period / 2.0}]
        lappend pad [expr {$time - 0.1e-9}] 3.3 [expr {$time + 0.1e-9}] 0 \
            [expr {$back - 0.1e-9}] 0 [expr {$back + 0.1e-9}] 3.3
        if {$k != $skip} {
            set up   [expr {$time + $rise + $shift}]
            set down [expr {$back + $fall + $shift}]
            lappend ret [expr {$up - 0.05e-9}] 0 [expr {$up + 0.05e-9}] 1.2 \
                [expr {$down - 0.05e-9}] 1.2 [expr {$down + 0.05e-9}] 0
        }
        incr k
    }
    set path [folder $name]
    write_waves [file join $path ring.dat] [list pad $pad ret $ret] 1e-9
    write_params [file join $path ring.par] [list vdd 1.2 vddio 3.3 \
        ring_from_ns 15 ring_to_ns 65 window_ns $window]
    return $path
}

set figures [post::run ring [ring_folder ring_good]]
near  "ring period"                {figure $figures t_ret} 2.0 1e-6
near  "ring ret rising delay"      {figure $figures ret_rise_ns} 0.3 1e-6
near  "ring ret falling delay"     {figure $figures ret_fall_ns} -0.05 1e-6
near  "ring ret share"             {figure $figures ret_share_pct} 12.5 1e-3
check "ring code from the period"  {expr {[figure $figures code] == 2560}}
set figures [post::run ring [ring_folder ring_slow period 2.5e-9 rise 0.6e-9 fall 0.1e-9]]
near  "slow ring ret share"        {figure $figures ret_share_pct} 28.0 1e-3
check "slow ring code"             {expr {[figure $figures code] == 2048}}
fails "ring fails on ret in phase with the pin" {
    post::run ring [ring_folder ring_phase shift 1e-9]
} "ret: a rise near the pin rise*"
fails "ring fails on a missing ret pulse" {
    post::run ring [ring_folder ring_skip skip 10]
} "ret: 0 edges near the pin fall*"
fails "ring fails with fewer than three ret rises" {
    post::run ring [ring_folder ring_short period 40e-9]
} "ret: 1 rises*need 3"

# ----------------------------------------------------------------------------
# Startup bench
# ----------------------------------------------------------------------------

# Two pins over 30 ns. Pin 1 is released until 5 ns (read from 7 ns, 2 ns
# after below1 rises), then driven high at 8 ns. Pin 2 is named released
# throughout and comes 0.5 V off its reference.
proc startup_columns {args} {
    return [dict merge {
        pad1    {0 0 8e-9 0 9e-9 3.3 30e-9 3.3}
        pgdrop1 {0 0 30e-9 0}
        ng1     {0 0 30e-9 0}
        dist1   {0 0.1 30e-9 0.1}
        below1  {0 1 5e-9 1 5.1e-9 -1 30e-9 -1}
        pad2    {0 0 30e-9 0}
        pgdrop2 {0 0 30e-9 0}
        ng2     {0 0 30e-9 0}
        dist2   {0 0.2 15e-9 0.5 30e-9 0.2}
        below2  {0 -1 30e-9 -1}
    } $args]
}
set startup_params {
    vdd 1.2 vddio 3.3 n 2 expect_1 1 at_1_ns 20 moves_1 1
    released_2_from_ns 0 released_2_to_ns 30
}
set path [folder startup]
write_waves [file join $path startup.dat] [startup_columns] 0.1e-9
write_params [file join $path startup.par] $startup_params
set figures [post::run startup $path]
check "startup passes"      {expr {[figure $figures errors] == 0}}
near  "startup pin_ref_max" {figure $figures pin_ref_max} 0.5 1e-6

# Pin 2 strays 0.9 V from its reference, and pin 1 is left low.
write_waves [file join $path startup.dat] [startup_columns \
    dist2 {0 0.2 15e-9 0.9 30e-9 0.2} pad1 {0 0 30e-9 0}] 0.1e-9
set figures [post::run startup $path]
check "startup counts a stray pin and a pin off its input" {expr {[figure $figures errors] == 2}}
near  "startup pin_ref_max of the stray pin" {figure $figures pin_ref_max} 0.9 1e-6

# Pin 1's ng rises while it is released, once inside the span that is read
# and once in the 2 ns grace after below1 rises.
write_waves [file join $path startup.dat] [startup_columns ng1 {0 0 3e-9 0 3.5e-9 1.0 4e-9 0}] 0.1e-9
set figures [post::run startup $path]
check "startup counts an output device on while released" {expr {[figure $figures errors] == 1}}
write_waves [file join $path startup.dat] [startup_columns ng1 {0 0 0.5e-9 0 1e-9 1.0 1.5e-9 0}] 0.1e-9
set figures [post::run startup $path]
check "startup reads the detector's span 2 ns late" {expr {[figure $figures errors] == 0}}

# Pin 1 dips after its release before it settles high, so it moves three
# times; one move toward its input is allowed, one away from it is not.
write_waves [file join $path startup.dat] [startup_columns \
    pad1 {0 0 8e-9 0 9e-9 3.3 10e-9 0 11e-9 3.3 30e-9 3.3}] 0.1e-9
set figures [post::run startup $path]
check "startup counts extra moves at the release" {expr {[figure $figures errors] == 1}}
write_waves [file join $path startup.dat] [startup_columns \
    pad1 {0 3.3 8e-9 3.3 9e-9 0 30e-9 0}] 0.1e-9
write_params [file join $path startup.par] [dict replace $startup_params expect_1 0]
set figures [post::run startup $path]
check "startup takes one move toward the input" {expr {[figure $figures errors] == 0}}
write_params [file join $path startup.par] [dict replace $startup_params expect_1 1]
set figures [post::run startup $path]
check "startup counts a move away from the input" {expr {[figure $figures errors] >= 1}}

# Pin 1's pull is still charging it through vddio/2 after the release, and
# its reference node makes the same crossing, before the pin is driven low.
write_params [file join $path startup.par] [dict replace $startup_params expect_1 0]
write_waves [file join $path startup.dat] [startup_columns \
    pad1 {0 1.0 7e-9 1.5 8e-9 2.0 9e-9 2.0 10e-9 0 30e-9 0} \
    ref1 {0 1.0 7e-9 1.5 8e-9 2.0 30e-9 3.3}] 0.1e-9
set figures [post::run startup $path]
check "startup takes the reference's own crossing off the moves" {expr {[figure $figures errors] == 0}}
write_waves [file join $path startup.dat] [startup_columns \
    pad1 {0 1.0 7e-9 1.5 8e-9 2.0 9e-9 2.0 10e-9 0 30e-9 0}] 0.1e-9
set figures [post::run startup $path]
check "startup counts the pull's crossing without a reference" {expr {[figure $figures errors] == 1}}

write_params [file join $path startup.par] {vdd 1.2 vddio 3.3 n 1 released_1_from_ns 0}
fails "startup needs both ends of a released span" {post::run startup $path} "*no parameter 'released_1_to_ns'"
write_waves [file join $path startup.dat] [startup_columns below1 {0 -1 30e-9 -1}] 0.1e-9
write_params [file join $path startup.par] {vdd 1.2 vddio 3.3 n 1 expect_1 1 at_1_ns 20}
fails "startup needs a released pin" {post::run startup $path} "*no pin was ever released"

# The brown-out benches are read as the start-up bench is.
set path [folder brownout_loss]
write_waves [file join $path brownout_loss.dat] [startup_columns \
    below1 {0 -1 20e-9 -1 20.1e-9 1 30e-9 1} \
    pgdrop1 {0 3.3 21e-9 3.3 21.5e-9 0 30e-9 0}] 0.1e-9
write_params [file join $path brownout_loss.par] {
    vdd 1.2 vddio 3.3 n 2 expect_1 1 at_1_ns 15
    released_2_from_ns 0 released_2_to_ns 30
}
set figures [post::run brownout_loss $path]
check "brownout_loss passes a pmos turned off within 2 ns of the loss" {expr {[figure $figures errors] == 0}}
write_waves [file join $path brownout_loss.dat] [startup_columns \
    below1 {0 -1 20e-9 -1 20.1e-9 1 30e-9 1} \
    pgdrop1 {0 3.3 23e-9 3.3 23.5e-9 0 30e-9 0}] 0.1e-9
set figures [post::run brownout_loss $path]
check "brownout_loss counts a pmos on 3 ns after the loss" {expr {[figure $figures errors] == 1}}

# vdd losses read from 10 ns, the long one from 20 to 60 ns. The detector
# fires at 45 ns, 25 ns into it. ng1 reaches 0.2 V before 10 ns (not read)
# and pin 2's NMOS lets go at 46 ns.
proc fast_columns {args} {
    return [dict merge {
        vdd     {0 1.2 20e-9 1.2 21e-9 0 60e-9 0 61e-9 1.2 80e-9 1.2}
        vdd_low {0 0 44.5e-9 0 45.5e-9 3.3 70e-9 3.3 71e-9 0 80e-9 0}
        pad1    {0 3.3 80e-9 3.3}
        ng1     {0 0 5e-9 0.2 6e-9 0 80e-9 0}
        pad2    {0 0 80e-9 0}
        ng2     {0 3.3 45.9e-9 3.3 46e-9 0 62e-9 0 63e-9 3.3 80e-9 3.3}
        pgdrop2 {0 0 30e-9 0.25 31e-9 0 80e-9 0}
    } $args]
}
set path [folder brownout_fast]
set fast_params {vdd 1.2 vddio 3.3 from_ns 10 lost_ns 20 back_ns 60}
write_waves [file join $path brownout_fast.dat] [fast_columns] 0.1e-9
write_params [file join $path brownout_fast.par] $fast_params
set figures [post::run brownout_fast $path]
check "brownout_fast passes"     {expr {[figure $figures errors] == 0}}
near  "brownout_fast wrong gate" {figure $figures wrong_gate_max} 0.25 1e-6
near  "brownout_fast detect_ns"  {figure $figures detect_ns} 25 0.1
write_waves [file join $path brownout_fast.dat] [fast_columns \
    ng1  {0 0 15e-9 0 16e-9 0.5 17e-9 0 80e-9 0} \
    pad1 {0 3.3 25e-9 3.3 26e-9 0 27e-9 3.3 80e-9 3.3} \
    ng2  {0 3.3 50e-9 3.3 50.1e-9 0 62e-9 0 63e-9 3.3 80e-9 3.3}] 0.1e-9
set figures [post::run brownout_fast $path]
check "brownout_fast counts a wrong gate, two pin moves and a late release" {
    expr {[figure $figures errors] == 4}
}
write_waves [file join $path brownout_fast.dat] [fast_columns vdd_low {0 0 80e-9 0}] 0.1e-9
post_fails "brownout_fast needs the detector to fire" [list brownout_fast $path] "vdd_low: no rise*"
write_params [file join $path brownout_fast.par] {vdd 1.2 vddio 3.3 from_ns 10}
post_fails "brownout_fast needs lost_ns" [list brownout_fast $path] "*no parameter 'lost_ns'"

# ----------------------------------------------------------------------------
# vdd detector benches
# ----------------------------------------------------------------------------

# vdd rises at 0.12 V/us to 1.2 V at 10 us and falls from 12 us at the same
# rate. The detector releases at 5 us (0.60 V) and returns at 17.5 us
# (0.54 V). vdd_low_b follows 3 ns later. At the release dn is 30 mV short of
# vdd, and in_buf's hold falls through half of vdd 500 ns later. The 1 ns
# edges put each crossing 0.5 ns late, so the hysteresis read is 60.12 mV.
proc trip_columns {low} {
    return [list \
        vdd       {0 0 10e-6 1.2 12e-6 1.2 22e-6 0} \
        vdd_low   $low \
        vdd_low_b {0 0 5.003e-6 0 5.004e-6 3.3 17.5e-6 3.3 17.501e-6 0} \
        hold      {0 0.6 5.5e-6 0.6 5.501e-6 0} \
        dn        {0 0 10e-6 1.14} \
        dp        {0 0} \
        pad       {0 0}]
}
set clean_low {0 3.3 5e-6 3.3 5.001e-6 0 17.5e-6 0 17.501e-6 3.3}
set trip_params {vdd 1.2 vddio 3.3 from_ns 1000 top_ns 11000}
set path [folder vdd_trip]
write_waves [file join $path vdd_trip.dat] [trip_columns $clean_low] 100e-9
write_params [file join $path vdd_trip.par] $trip_params
set figures [post::run vdd_trip $path]
near  "vdd_trip trip_rise"        {figure $figures trip_rise}        0.60006 1e-5
near  "vdd_trip trip_fall"        {figure $figures trip_fall}        0.53994 1e-5
near  "vdd_trip hysteresis_mv"    {figure $figures hysteresis_mv}    60.12 0.01
near  "vdd_trip release_skew_ns"  {figure $figures release_skew_ns}  3.0  0.05
near  "vdd_trip inbuf_error_pct"  {figure $figures inbuf_error_pct}  5.0  0.01
near  "vdd_trip inbuf_release_ns" {figure $figures inbuf_release_ns} 500.0 1.0
check "vdd_trip extra_crossings"  {expr {[figure $figures extra_crossings] == 0}}

# The detector chatters at its release. The trip is read at the first crossing.
set path [folder vdd_trip_chatter]
write_waves [file join $path vdd_trip.dat] [trip_columns {
    0 3.3 5e-6 3.3 5.001e-6 0 5.1e-6 0 5.101e-6 3.3 5.2e-6 3.3 5.201e-6 0
    17.5e-6 0 17.501e-6 3.3}] 100e-9
write_params [file join $path vdd_trip.par] $trip_params
set figures [post::run vdd_trip $path]
check "vdd_trip counts chatter" {expr {[figure $figures extra_crossings] == 2}}
near  "vdd_trip reads the first release" {figure $figures hysteresis_mv} 60.12 0.01

set path [folder vdd_trip_stuck]
write_waves [file join $path vdd_trip.dat] [trip_columns {0 3.3 22e-6 3.3}] 100e-9
write_params [file join $path vdd_trip.par] $trip_params
fails "vdd_trip needs a release" {post::run vdd_trip $path} "vdd_low: 0 falls up the ramp*"

# One ramp up from 1 us to 10 us and down to 20 us. Pin 1 (input high,
# pulled up) stays high, with its shifter flipping at 3 us and back at
# 15 us and hold_b dipping at its release. Pin 2 (input low, pulled down)
# moves only hold_b. Both are released before 2 us and after 16 us.
proc ramp_columns {args} {
    return [dict merge {
        vdd     {0 0 1e-6 0 5e-6 1.2 10e-6 1.2 19e-6 0 21e-6 0}
        pad1    {0 3.3 21e-6 3.3}
        sa1     {0 3.3 3e-6 3.3 3.001e-6 0 15e-6 0 15.001e-6 3.3}
        sb1     {0 0 3e-6 0 3.001e-6 3.3 15e-6 3.3 15.001e-6 0}
        hold_a1 {0 3.3 3e-6 3.3 3.001e-6 0 15e-6 0 15.001e-6 3.3}
        hold_b1 {0 3.3 2.9e-6 3.3 2.901e-6 0 3e-6 0 3.001e-6 3.3}
        pgdrop1 {0 0 21e-6 0}
        ng1     {0 0 21e-6 0}
        dist1   {0 0.01 21e-6 0.01}
        below1  {0 1 2e-6 1 2.001e-6 -1 16e-6 -1 16.001e-6 1 21e-6 1}
        pad2    {0 0}
        sa2     {0 3.3}
        sb2     {0 0}
        hold_a2 {0 3.3}
        hold_b2 {0 3.3 2.9e-6 3.3 2.901e-6 0 15e-6 0 15.001e-6 3.3}
        pgdrop2 {0 0 21e-6 0}
        ng2     {0 0 21e-6 0}
        dist2   {0 0.02 21e-6 0.02}
        below2  {0 1 2e-6 1 2.001e-6 -1 16e-6 -1 16.001e-6 1 21e-6 1}
    } $args]
}
set ramp_params {vdd 1.2 vddio 3.3 ramps 1 start_1_ns 1000 up_1_ns 10000 down_1_ns 20000}
set path [folder vdd_ramp]
write_waves [file join $path vdd_ramp.dat] [ramp_columns] 100e-9
write_params [file join $path vdd_ramp.par] $ramp_params
set figures [post::run vdd_ramp $path]
check "vdd_ramp passes the expected moves" {
    expr {[figure $figures extra_crossings] == 0 && [figure $figures errors] == 0}
}
near "vdd_ramp pin_ref_max" {figure $figures pin_ref_max} 0.02 1e-6

# hold_b of pin 1 dips again on the way down, and sb of pin 2 pulses once.
set path [folder vdd_ramp_extra]
write_waves [file join $path vdd_ramp.dat] [ramp_columns \
    hold_b1 {0 3.3 2.9e-6 3.3 2.901e-6 0 3e-6 0 3.001e-6 3.3 16e-6 3.3 16.001e-6 0 16.1e-6 0 16.101e-6 3.3} \
    sb2     {0 0 4e-6 0 4.001e-6 3.3 4.1e-6 3.3 4.101e-6 0}] 100e-9
write_params [file join $path vdd_ramp.par] $ramp_params
set figures [post::run vdd_ramp $path]
check "vdd_ramp counts extra crossings" {expr {[figure $figures extra_crossings] == 4}}
check "vdd_ramp extra crossings are no pin error" {expr {[figure $figures errors] == 0}}

# Pin 1 dips once while released (two moves), and pin 2 rises to 2.0 V
# after 16 us while its reference stays low (two moves and the distance).
set path [folder vdd_ramp_pins]
write_waves [file join $path vdd_ramp.dat] [ramp_columns \
    pad1  {0 3.3 17e-6 3.3 17.1e-6 0 17.2e-6 3.3} \
    pad2  {0 0 17e-6 0 17.5e-6 2.0 18e-6 0} \
    dist2 {0 0.02 17e-6 0.02 17.5e-6 2.0 18e-6 0.02}] 100e-9
write_params [file join $path vdd_ramp.par] $ramp_params
set figures [post::run vdd_ramp $path]
check "vdd_ramp pin errors" {expr {[figure $figures errors] == 5}}
near  "vdd_ramp pin_ref_max" {figure $figures pin_ref_max} 2.0 1e-6

write_params [file join $path vdd_ramp.par] {vdd 1.2 vddio 3.3 ramps 1 start_1_ns 1000 up_1_ns 10000}
fails "vdd_ramp needs its times" {post::run vdd_ramp $path} "*no parameter 'down_1_ns'"

# The staircase alone: levels of 1 us from 0. Pin 1 draws 10 uA on the
# first level and 50 uA on the second after a 1 mA spike at its start, and
# pin 2 draws 80 uA on the third, whose vdd is 0.1 V.
set path [folder held_levels]
write_waves [file join $path vdd_held.dat] {
    vdd     {0 0 1e-6 0 1.01e-6 0.05 2e-6 0.05 2.01e-6 0.1 3.1e-6 0.1}
    ivddio1 {0 -10e-6 1e-6 -10e-6 1.01e-6 -1e-3 1.2e-6 -1e-3 1.21e-6 -50e-6 2e-6 -50e-6 2.01e-6 0}
    ivddio2 {0 0 2e-6 0 2.01e-6 -80e-6 3.1e-6 -80e-6}
} 20e-9
proc stair_levels {path params} {
    set wave [measure::read_waves [file join $path vdd_held.dat]]
    return [post::held_levels $wave [dict create file vdd_held.par values $params]]
}
set levels [stair_levels $path {start_ns 0 step_ns 1000 steps 3 settled_ns 200}]
near  "held_levels pin 1, first level"  {dict get [lindex $levels 0] current1} 10.0 1e-6
near  "held_levels spike at a level's start is no settled current" {
    dict get [lindex $levels 1] current1
} 50.0 1e-6
near  "held_levels pin 2, third level"  {dict get [lindex $levels 2] current2} 80.0 1e-6
near  "held_levels vdd at a level's end" {dict get [lindex $levels 2] vdd} 0.1 1e-9
fails "held_levels settled span inside a level" {
    stair_levels $path {start_ns 0 step_ns 1000 steps 3 settled_ns 1000}
} "*settled span inside each level"
fails "held_levels needs its step" {
    stair_levels $path {start_ns 0 steps 3 settled_ns 200}
} "*no parameter 'step_ns'"

# Whole held bench with trips at 0.8 V (rising) and 0.7 V (falling). The
# staircase holds 0.9 V, above the release, then 0 V. Beside the trips come
# 0.1 mV under the rising trip, 1.0 V, 0.1 mV over the falling trip and
# 10 mV under it. Pin 1 draws 20 uA at 0.9 V, 30 uA at 1.0 V and 9 uA over
# the falling trip, pin 2 5 uA at 0.9 V and 7 uA under the rising trip.
# Pad 1 leaves its reference by 1.0 V for 10 ns on the first level, and pg1
# falls 1.0 V under vddio at the end of the first level (released) and at
# the end of the last (forced). ng2 rises to 1.0 V at the end of the level
# under the rising trip (within 5 mV of it) and of the 1.0 V level.
set held_params {
    vdd 1.2 vddio 3.3 trip_rise 0.8 trip_rise_low 0.795 trip_rise_high 0.803
    trip_fall 0.7 trip_fall_low 0.697 trip_fall_high 0.705
    start_ns 0 step_ns 1000 steps 2 settled_ns 200
    tail_start_ns 2000 tail_step_ns 1000 tail_steps 4 tail_settled_ns 200
    tail_1_trip 1 tail_1_offset_mv -0.1 tail_2_trip 0 tail_2_offset_mv 1000
    tail_3_trip 2 tail_3_offset_mv 0.1  tail_4_trip 2 tail_4_offset_mv -10
}
proc held_columns {args} {
    return [dict merge {
        vdd     {0 0.9 1e-6 0.9 1.001e-6 0 2e-6 0 2.001e-6 0.7999 3e-6 0.7999 3.001e-6 1.0
                 4e-6 1.0 4.001e-6 0.7001 5e-6 0.7001 5.001e-6 0.69 6e-6 0.69}
        ivddio1 {0 -20e-6 1e-6 -20e-6 1.001e-6 0 3e-6 0 3.001e-6 -30e-6 4e-6 -30e-6
                 4.001e-6 -9e-6 5e-6 -9e-6 5.001e-6 0}
        ivddio2 {0 -5e-6 1e-6 -5e-6 1.001e-6 0 2e-6 0 2.001e-6 -7e-6 3e-6 -7e-6 3.001e-6 0}
        pad1    {0 3.3 0.3e-6 3.3 0.31e-6 2.3 0.32e-6 3.3}
        pad2    {0 0}
        ref1    {0 3.3}
        ref2    {0 0}
        pg1     {0 3.3 0.85e-6 3.3 0.86e-6 2.3 0.9e-6 3.3 5.85e-6 3.3 5.86e-6 2.3 5.9e-6 3.3}
        ng1     {0 0}
        pg2     {0 3.3}
        ng2     {0 0 2.85e-6 0 2.86e-6 1.0 2.9e-6 0 3.85e-6 0 3.86e-6 1.0 3.9e-6 0}
    } $args]
}
proc held_run {name params args} {
    set path [folder $name]
    set columns [held_columns {*}$args]
    if {[dict exists $params drop]} {
        set columns [dict remove $columns [dict get $params drop]]
        set params [dict remove $params drop]
    }
    write_waves [file join $path vdd_held.dat] $columns 10e-9
    write_params [file join $path vdd_held.par] $params
    return [post::run vdd_held $path]
}
set figures [held_run vdd_held $held_params]
near  "vdd_held iddio_max"      {figure $figures iddio_max}      30.0   1e-6
near  "vdd_held iddio_max_vdd"  {figure $figures iddio_max_vdd}  1.0    1e-9
near  "vdd_held iddio_near_max" {figure $figures iddio_near_max} 9.0    1e-6
near  "vdd_held iddio_near_vdd" {figure $figures iddio_near_vdd} 0.7001 1e-9
near  "vdd_held pin_ref_max"    {figure $figures pin_ref_max}    1.0    1e-6
check "vdd_held errors, pad 1 off its reference and pg1 on while forced" {
    expr {[figure $figures errors] == 2}
}

# The near currents the other way round pick the level under the rising trip.
set figures [held_run vdd_held_swapped $held_params \
    ivddio1 {0 -20e-6 1e-6 -20e-6 1.001e-6 0 3e-6 0 3.001e-6 -30e-6 4e-6 -30e-6 4.001e-6 -7e-6 5e-6 -7e-6 5.001e-6 0} \
    ivddio2 {0 -5e-6 1e-6 -5e-6 1.001e-6 0 2e-6 0 2.001e-6 -9e-6 3e-6 -9e-6 3.001e-6 0}]
near  "vdd_held near current in the other order" {figure $figures iddio_near_max} 9.0    1e-6
near  "vdd_held its vdd in the other order"      {figure $figures iddio_near_vdd} 0.7999 1e-9

# ng2 on at the end of the 0 V level is an error; pad 2 under its reference
# by 0.5 V is not.
set figures [held_run vdd_held_ng $held_params \
    ng2  {0 0 1.85e-6 0 1.86e-6 1.0 1.9e-6 0} \
    ref2 {0 0 4.5e-6 0 4.51e-6 0.5 4.6e-6 0}]
check "vdd_held ng on below the release" {expr {[figure $figures errors] == 3}}
near  "vdd_held pin 2 under its reference" {figure $figures pin_ref_max} 1.0 1e-6

# Broken inputs
fails "vdd_held needs the trips" {
    held_run vdd_held_no_trip [dict remove $held_params trip_rise]
} "*no parameter 'trip_rise'"
fails "vdd_held level not moved to its trip" {
    held_run vdd_held_unmoved [dict replace $held_params trip_fall 0.71 trip_fall_high 0.715]
} "*tail level 3 holds vdd at 0.700100 V, not at 0.710100 V"
fails "vdd_held trip at the end of its sweep" {
    held_run vdd_held_no_fold [dict replace $held_params trip_rise_high 0.8]
} "*no rising trip inside its fine sweep*"
fails "vdd_held falling trip at the end of its sweep" {
    held_run vdd_held_no_fall [dict replace $held_params trip_fall_low 0.7]
} "*no falling trip inside its fine sweep*"
fails "vdd_held needs a level near a trip" {
    held_run vdd_held_far [dict replace $held_params \
        tail_1_trip 0 tail_1_offset_mv 799.9 tail_3_trip 0 tail_3_offset_mv 700.1]
} "*no level within 3 mV of a trip"
fails "vdd_held needs the reference nodes" {
    held_run vdd_held_no_ref [dict merge $held_params {drop ref2}]
} "*no column 'ref2'"

# ----------------------------------------------------------------------------
# Counter bench
# ----------------------------------------------------------------------------

# Code 1029 (bits 0, 2 and 10) on the cells and 1028 in Icarus, both done.
proc counter_columns {cells cosim cdone} {
    set columns [list cdone [list 0 $cdone] kdone {0 1.2}]
    for {set k 0} {$k < 12} {incr k} {
        lappend columns c$k [list 0 [expr {($cells >> $k) & 1 ? 1.2 : 0.0}]]
        lappend columns k$k [list 0 [expr {($cosim >> $k) & 1 ? 1.2 : 0.0}]]
    }
    lappend columns filler {0 0 10e-9 0}
    return $columns
}
set path [folder counter]
write_waves [file join $path counter.dat] [counter_columns 1029 1028 1.2]
set wave [measure::read_waves [file join $path counter.dat]]
set figures [post::counter $wave $wave 1.2 5]
check "counter code_cells" {expr {[figure $figures code_cells] == 1029}}
check "counter code_cosim" {expr {[figure $figures code_cosim] == 1028}}
check "counter code_diff"  {expr {[figure $figures code_diff] == 1}}
check "counter errors"     {expr {[figure $figures errors] == 0}}

# The same codes in the other order, with done low on the cells
write_waves [file join $path counter.dat] [counter_columns 1028 1031 0.0]
set wave [measure::read_waves [file join $path counter.dat]]
set figures [post::counter $wave $wave 1.2 5]
check "counter code_diff in the other order" {expr {[figure $figures code_diff] == 3}}
check "counter counts done low"             {expr {[figure $figures errors] == 1}}

# ----------------------------------------------------------------------------
# Static current and power benches
# ----------------------------------------------------------------------------

# The spike at 90 ns lies outside the span and must not count.
set path [folder static]
write_waves [file join $path static.dat] {
    ivdd_low    {0 -1e-6 89e-9 -1e-6 90e-9 -1e-3 91e-9 -1e-6}
    ivddio_low  {0 -0.2e-6 100e-9 -0.6e-6}
    ivdd_high   {0 -0.3e-6}
    ivddio_high {0 -0.2e-6 100e-9 -0.2e-6}
    pad_low     {0 0 100e-9 0}
    pad_high    {0 0 10e-9 0 15e-9 3.6 100e-9 3.6}
} 1e-9
write_params [file join $path static.par] {vdd 1.32 vddio 3.6 from_ns 20 to_ns 80}
set figures [post::run static $path]
near "iq_low"  {figure $figures iq_low}  1.4 1e-6
near "iq_high" {figure $figures iq_high} 0.5 1e-6

# The high pin is enabled only at 30 ns, inside the span.
write_waves [file join $path static.dat] {
    ivdd_low    {0 -1e-6}
    ivddio_low  {0 -0.2e-6}
    ivdd_high   {0 -0.3e-6}
    ivddio_high {0 -0.2e-6}
    pad_low     {0 0 100e-9 0}
    pad_high    {0 0 30e-9 0 35e-9 3.6 100e-9 3.6}
} 1e-9
fails "static needs the pins driven through the span" {post::run static $path} "pad_high: below 90 %*"

set path [folder power]
proc power_columns {args} {
    return [dict merge {
        ivdd   {0 -1e-3 100e-9 -1e-3}
        ivddio {0 0 10e-9 0 50e-9 -4e-3 90e-9 0}
        pad    {0 0 15e-9 0 16e-9 3.3 25e-9 3.3 26e-9 0 35e-9 0 36e-9 3.3 45e-9 3.3
                46e-9 0 55e-9 0 56e-9 3.3 65e-9 3.3 66e-9 0 75e-9 0 76e-9 3.3
                85e-9 3.3 86e-9 0 100e-9 0}
    } $args]
}
write_waves [file join $path power.dat] [power_columns] 1e-9
write_params [file join $path power.par] {vdd 1.2 vddio 3.3 from_ns 10 to_ns 90 periods 4}
near "power_mw" {figure [post::run power $path] power_mw} 7.8 1e-6

# A pin that starts toggling late makes too few edges in the span.
set late [folder power_late]
write_waves [file join $late power.dat] [power_columns \
    pad {0 0 55e-9 0 56e-9 3.3 65e-9 3.3 66e-9 0 75e-9 0 76e-9 3.3 85e-9 3.3 86e-9 0 100e-9 0}] 1e-9
write_params [file join $late power.par] {vdd 1.2 vddio 3.3 from_ns 10 to_ns 90 periods 4}
fails "power needs the pin toggling through the span" {post::run power $late} "pad: 2 rises*need 4"

# ----------------------------------------------------------------------------
# post.tcl as a command
# ----------------------------------------------------------------------------

check "post.tcl prints the delay figures" {
    lassign [run_post [list delay $delay]] status lines
    set names {}
    set ok [expr {$status == 0}]
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![measure::is_number $value]} {
            set ok 0
            continue
        }
        lappend names $name
        dict set printed $name $value
    }
    expr {$ok && $names eq {tpd_rise tpd_fall t_rise t_fall dead_rise dead_fall assist_overlap}
          && abs([dict get $printed tpd_rise] - 1.234) < 1e-3
          && abs([dict get $printed dead_fall] + 30.0) < 0.1}
}
check "post.tcl takes the folder from SIGNOFF_DIR" {
    lassign [run_post {power} [file join $scratch power]] status lines
    expr {$status == 0 && $lines eq {{power_mw = 7.8}}}
}
post_fails "post.tcl without a folder" {power} "*SIGNOFF_DIR*"
post_fails "post.tcl with an unknown bench" [list ringing $delay] "unknown bench 'ringing'*"

set broken [folder broken]
proc broken_case {name columns params pattern} {
    set path [folder [file join broken $name]]
    write_waves [file join $path power.dat] $columns 1e-9
    if {$params ne ""} {
        write_params [file join $path power.par] $params
    }
    post_fails "post.tcl fails on $name" [list power $path] $pattern
}
set currents {ivdd {0 -1e-3 100e-9 -1e-3} ivddio {0 -1e-3 100e-9 -1e-3}}
set rails    {vdd 1.2 vddio 3.3 from_ns 10 to_ns 90 periods 4}
broken_case "a missing file"      $currents {}                              "*power.par: no such file"
broken_case "a missing column"    {ivdd {0 -1e-3 100e-9 -1e-3}} $rails      "*no column 'ivddio'"
broken_case "a missing parameter" $currents {vdd 1.2 vddio 3.3 from_ns 10}  "*no parameter 'to_ns'"
broken_case "a span past the end" $currents {vdd 1.2 vddio 3.3 from_ns 10 to_ns 200} "*outside the data*"

set path [folder [file join broken garbled]]
write_text [file join $path power.dat] " time v(ivdd) ivddio\n 0 -1e-3 -1e-3\n 1e-9 -1e-3 x\n"
write_params [file join $path power.par] $rails
post_fails "post.tcl fails on a garbled field" [list power $path] "*:3: 'x' is not a number"

set path [folder [file join broken flat]]
write_waves [file join $path delay.dat] [dict replace [delay_columns $hold_b $hold_a] pad {0 0 9e-9 0}]
write_params [file join $path delay.par] {vdd 1.2 vddio 3.3}
post_fails "post.tcl fails with no crossing" [list delay $path] "pad: no rise through 1.65*"

# ----------------------------------------------------------------------------
# Output enable
# ----------------------------------------------------------------------------

# Handovers between conduction intervals of two devices
check "handover from the first device to the second" {
    expr {[measure::handovers {{0 1}} {{1.25 2}}] eq {0.25}}
}
check "handovers both ways, in time order of the intervals" {
    expr {[measure::handovers {{0 1} {3.5 4}} {{1.5 2}}] eq {0.5 1.5}}
}
check "no handover where one device turns on again" {
    expr {[measure::handovers {{0 1} {2 3}} {}] eq {}}
}
fails "a garbled interval" {measure::handovers {{0 x}} {{1 2}}} "*not a start and end pair"

# Enable and disable times: oe up at 2 ns and down at 12 ns, pin 1 high
# 1.5 ns after the rise and off 0.3 V at 0.9 ns after the fall, pin 2 low
# 1.0 ns after the rise and up 0.3 V at 1.2 ns after the fall.
set path [folder oe_timing]
set timing_params {vdd 1.2 vddio 3.3}
write_waves [file join $path oe_timing.dat] {
    oe   {0 0 1.95e-9 0 2.05e-9 1.2 11.95e-9 1.2 12.05e-9 0 20e-9 0}
    pad1 {0 0 3.0e-9 0 4.0e-9 3.3 12.6e-9 3.3 13.2e-9 2.7 20e-9 0}
    pad2 {0 3.3 2.5e-9 3.3 3.5e-9 0 12.8e-9 0 13.6e-9 0.6 20e-9 3.3}
} 10e-12
write_params [file join $path oe_timing.par] $timing_params
set figures [post::run oe_timing $path]
near "enable time, pin high"  {figure $figures t_enable_high}  1.5  0.01
near "enable time, pin low"   {figure $figures t_enable_low}   1.0  0.01
near "disable time, pin high" {figure $figures t_disable_high} 0.9  0.01
near "disable time, pin low"  {figure $figures t_disable_low}  1.2  0.01

set path [folder [file join oe_timing stuck]]
write_waves [file join $path oe_timing.dat] {
    oe   {0 0 1.95e-9 0 2.05e-9 1.2 11.95e-9 1.2 12.05e-9 0 20e-9 0}
    pad1 {0 0 20e-9 0}
    pad2 {0 3.3 20e-9 3.3}
} 10e-12
write_params [file join $path oe_timing.par] $timing_params
post_fails "oe_timing fails on a pin that never enables" [list oe_timing $path] "pad1: no rise*"
post_fails "oe_timing fails without its waves" [list oe_timing [folder oe_timing_empty]] "*oe_timing.dat*"

# Disabled pin: 2 nA out of the pin at 0 V with the input low and 5 nA
# with it high, 3 nA into the pin at vddio; pin 4 moves by 40 mV.
set path [folder oe_off]
write_waves [file join $path oe_off.dat] {
    a      {0 0 30e-9 0 30.1e-9 1.2 70e-9 1.2}
    ileak1 {0 2e-9 30e-9 2e-9 30.1e-9 5e-9 70e-9 5e-9}
    ileak2 {0 -3e-9 70e-9 -3e-9}
    pad3   {0 0.01 70e-9 0.01}
    pad4   {0 3.3 40e-9 3.3 41e-9 3.26 42e-9 3.3 70e-9 3.3}
}
write_params [file join $path oe_off.par] \
    {vdd 1.2 vddio 3.3 low_from_ns 20 low_to_ns 30 high_from_ns 50 high_to_ns 60}
set figures [post::run oe_off $path]
near "leakage at 0 V, the worse input level" {figure $figures leak_low}  0.005 1e-5
near "leakage at vddio, as a magnitude"      {figure $figures leak_high} 0.003 1e-5
near "widest pin move"                       {figure $figures pin_move}  0.04  1e-4
write_params [file join $path oe_off.par] {vdd 1.2 vddio 3.3 low_from_ns 20 low_to_ns 30}
post_fails "oe_off fails without the input-high span" [list oe_off $path] "*no parameter 'high_from_ns'"

# Skew bench, events at 5, 10 and 15 ns with oe 0.2 ns after a. Pin 1 is
# enabled high at 5 ns, driven low at 10 ns with its nmos on 60 ps after its
# pmos turned off, disabled, and enabled high again at 15 ns. Pin 2 is
# disabled at 5 ns and enabled low at 10 ns, or its pmos stays on until
# 11.2 ns, 140 ps into its nmos. Checks fall at 8.5, 13.5 and 18.5 ns.
proc skew_columns {pad1 pg2 {ng1 {0 0 10.97e-9 0 11.07e-9 3.3 12e-9 3.3 12.1e-9 0 20e-9 0}}} {
    return [list \
        a1   {0 0 4.95e-9 0 5.05e-9 1.2 9.95e-9 1.2 10.05e-9 0 14.95e-9 0 15.05e-9 1.2 20e-9 1.2} \
        oe1  {0 0 5.15e-9 0 5.25e-9 1.2 10.15e-9 1.2 10.25e-9 0 15.15e-9 0 15.25e-9 1.2 20e-9 1.2} \
        a2   {0 0 4.95e-9 0 5.05e-9 1.2 9.95e-9 1.2 10.05e-9 0 14.95e-9 0 15.05e-9 1.2 20e-9 1.2} \
        oe2  {0 1.2 5.15e-9 1.2 5.25e-9 0 10.15e-9 0 10.25e-9 1.2 15.15e-9 1.2 15.25e-9 0 20e-9 0} \
        pad1 $pad1 \
        pad2 {0 0 20e-9 0} \
        pg1  {0 3.3 5.9e-9 3.3 6.0e-9 0 10.85e-9 0 10.95e-9 3.3 15.9e-9 3.3 16e-9 0 20e-9 0} \
        ng1  $ng1 \
        pg2  $pg2 \
        ng2  {0 3.3 5.5e-9 3.3 5.6e-9 0 11.02e-9 0 11.12e-9 3.3 20e-9 3.3}]
}
set high_pin {0 0 6e-9 0 7e-9 3.3 11e-9 3.3 12e-9 0 16e-9 0 17e-9 3.3 20e-9 3.3}
set skew_params {vdd 1.2 vddio 3.3 first_ns 5 spacing_ns 5 events 3}
set path [folder oe_skew]
write_waves [file join $path oe_skew.dat] [skew_columns $high_pin {0 3.3 20e-9 3.3}] 10e-12
write_params [file join $path oe_skew.par] $skew_params
set figures [post::run oe_skew $path]
near "no overlap"             {figure $figures overlap_ps}  0    0.5
near "shortest handover"      {figure $figures dead_min_ps} 60   2
check "two handovers"         {expr {[figure $figures handovers] == 2}}
check "pins at their levels"  {expr {[figure $figures errors] == 0}}
check "no wrong enable"       {expr {[figure $figures wrong_enables] == 0}}
near  "setup without a wrong enable is the smallest skew" {figure $figures setup_ns} 0.2 0.01
set path [folder [file join oe_skew overlap]]
write_waves [file join $path oe_skew.dat] \
    [skew_columns {0 0 6e-9 0 7e-9 3.3 11e-9 3.3 12e-9 0 20e-9 0} \
        {0 3.3 10.5e-9 3.3 10.6e-9 0 11.1e-9 0 11.2e-9 3.3 20e-9 3.3}] 10e-12
write_params [file join $path oe_skew.par] $skew_params
set figures [post::run oe_skew $path]
near "overlap found" {figure $figures overlap_ps} 140 3
check "a pin off its level after an event counts" {expr {[figure $figures errors] == 1}}

# Pin 1's nmos turns on for 0.3 ns as it is enabled high at 15 ns.
set path [folder [file join oe_skew wrong]]
write_waves [file join $path oe_skew.dat] \
    [skew_columns $high_pin {0 3.3 20e-9 3.3} \
        {0 0 10.97e-9 0 11.07e-9 3.3 12e-9 3.3 12.1e-9 0 15.5e-9 0 15.6e-9 1.0 15.8e-9 1.0 15.9e-9 0 20e-9 0}] 10e-12
write_params [file join $path oe_skew.par] $skew_params
set figures [post::run oe_skew $path]
check "a wrong enable counts"  {expr {[figure $figures wrong_enables] == 1}}
near  "setup is the skew of the wrong enable" {figure $figures setup_ns} 0.2 0.01
write_params [file join $path oe_skew.par] [dict replace $skew_params events 1]
post_fails "oe_skew fails with one event" [list oe_skew $path] "*events is 1*"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
