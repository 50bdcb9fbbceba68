#!/usr/bin/env tclsh
# ============================================================================
# oe_skew_edges.tcl  types out the oe_skew deck's sources
# ============================================================================
# Writes the source lines between the deck's markers to standard output.
# Pin 1 takes a and oe up and down together, pin 2 takes them in opposite
# directions. Each skew (oe edge time less a edge time) serves one event in
# each direction, with events 4 ns apart from 4 ns.

# The deck's first_ns and spacing_ns must match.
set spacing 4.0
set first   4.0
set edge    0.1

# Full sweep, and the worst skews of the nominal sweep for mismatch
set full {}
for {set k -10} {$k <= 10} {incr k} {
    lappend full [expr {$k / 10.0}]
}
set worst {-1.0 0.1}

proc edge_times {skews} {
    set aTimes {}
    set oeTimes {}
    set k 0
    foreach skew $skews {
        foreach direction {up down} {
            set center [expr {$::first + $k * $::spacing}]
            lappend aTimes  [expr {$center - $skew / 2.0}]
            lappend oeTimes [expr {$center + $skew / 2.0}]
            incr k
        }
    }
    return [list $aTimes $oeTimes $k]
}

proc pwl_source {name node times start} {
    set text "$name $node 0 pwl(0 $start"
    set level $start
    set line ""
    foreach time $times {
        set other [expr {$level eq "0" ? "{vdd}" : "0"}]
        append line [format " %.3fn %s %.3fn %s" $time $level [expr {$time + $::edge}] $other]
        set level $other
        if {[string length $line] > 60} {
            append text "\n+$line"
            set line ""
        }
    }
    if {$line ne ""} {
        append text "\n+$line"
    }
    return "$text)"
}

# ngspice takes a .param inside .if from the last branch, so the event
# counts stand outside it.
set counts {}
foreach {condition skews name} [list ".if (sweep == 1)" $full events_full ".else" $worst events_worst] {
    lassign [edge_times $skews] aTimes oeTimes events
    puts $condition
    puts [pwl_source vsa1  sa1  $aTimes  0]
    puts [pwl_source vsoe1 soe1 $oeTimes 0]
    puts [pwl_source vsa2  sa2  $aTimes  0]
    puts [pwl_source vsoe2 soe2 $oeTimes "{vdd}"]
    lappend counts "$name=$events"
}
puts ".endif"
puts ".param [join $counts]"
