#!/usr/bin/env tclsh
# ============================================================================
# vdd_held_levels.tcl  types out the vdd staircase of vdd_held.sp
# ============================================================================
# Prints the continuation lines of vvdd: 41 levels of 2 us from 2 us, 0 to
# 1.0 V and back in 50 mV steps, each reached in 10 ns, three levels a line.

set time 2.0
set points {}
set levels {}
for {set k 0} {$k <= 20} {incr k} {lappend levels $k}
for {set k 19} {$k >= 0} {incr k -1} {lappend levels $k}

foreach k $levels {
    set volts [format %.2f [expr {$k * 0.05}]]
    lappend points [format "%.2fu %s %.2fu %s" [expr {$time + 0.01}] $volts [expr {$time + 2.0}] $volts]
    set time [expr {$time + 2.0}]
}
for {set i 0} {$i < [llength $points]} {incr i 3} {
    puts "+ [join [lrange $points $i [expr {$i + 2}]] {  }]"
}
