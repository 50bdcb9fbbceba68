#!/usr/bin/env tclsh
# ============================================================================
# vdd_held_levels.tcl  types out the vdd levels of vdd_held.sp
# ============================================================================
# Prints three blocks for the deck: the continuation lines of vstair, the
# alter line of vtrip in its control script, and the echo lines that describe
# the levels beside the trips in vdd_held.par. Every level is reached in
# 10 ns.

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------
# The 50 mV staircase holds 41 levels of 2 us from 2 us, 0 to 1.0 V and back.
# The levels beside the trips follow it, 5 us each, each on the side from
# which vdd comes to its trip, then three under the falling trip. A trip of
# 1 is the rising trip, 2 the falling trip and 0 none, and the offset is in
# mV from the trip, or from 0 V with none.
set stair_start 2.0
set stair_step  2.0
set stair_levels {}
for {set k 0} {$k <= 20} {incr k} {lappend stair_levels [expr {$k * 50}]}
for {set k 19} {$k >= 0} {incr k -1} {lappend stair_levels [expr {$k * 50}]}

set tail_step 5.0
set tail_levels {
    1 -3   1 -1   1 -0.1
    0 1000
    2 3    2 1    2 0.1
    2 -10  2 -30  2 -60
}

proc volts {millivolts} {
    return [string trimright [string trimright [format %.4f [expr {$millivolts / 1000.0}]] 0] .]
}

proc stamp {time} {
    return [format %.2fu $time]
}

# ----------------------------------------------------------------------------
# vstair
# ----------------------------------------------------------------------------
# Beside the trips vstair carries only the offset, and vtrip adds the trip.
set time $stair_start
set points {}
foreach millivolts $stair_levels {
    lappend points "[stamp [expr {$time + 0.01}]] [volts $millivolts] [stamp [expr {$time + $stair_step}]] [volts $millivolts]"
    set time [expr {$time + $stair_step}]
}
set tail_start $time
foreach {trip millivolts} $tail_levels {
    lappend points "[stamp [expr {$time + 0.01}]] [volts $millivolts] [stamp [expr {$time + $tail_step}]] [volts $millivolts]"
    set time [expr {$time + $tail_step}]
}
set end $time
for {set i 0} {$i < [llength $points]} {incr i 3} {
    puts "+ [join [lrange $points $i [expr {$i + 2}]] {  }]"
}
puts ""

# ----------------------------------------------------------------------------
# vtrip
# ----------------------------------------------------------------------------
set names {0 0 1 $&trip_rise 2 $&trip_fall}
set time $tail_start
set last 0
set points {0 0}
foreach {trip millivolts} $tail_levels {
    if {$trip != $last} {
        lappend points [stamp $time] [dict get $names $last] \
            [stamp [expr {$time + 0.01}]] [dict get $names $trip]
        set last $trip
    }
    set time [expr {$time + $tail_step}]
}
lappend points [stamp $time] [dict get $names $last]
puts "alter @vtrip\[pwl\] = \[ [join $points] \]"
puts ""

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
set lines [list \
    "start_ns [expr {round($stair_start * 1000)}]" \
    "step_ns [expr {round($stair_step * 1000)}]" \
    "steps [llength $stair_levels]" \
    "tail_start_ns [expr {round($tail_start * 1000)}]" \
    "tail_step_ns [expr {round($tail_step * 1000)}]" \
    "tail_steps [expr {[llength $tail_levels] / 2}]"]
set k 0
foreach {trip millivolts} $tail_levels {
    incr k
    lappend lines "tail_${k}_trip $trip" "tail_${k}_offset_mv $millivolts"
}
foreach line $lines {
    puts "echo \"$line\" >> vdd_held.par"
}
puts "* run ends at [stamp $end]"
