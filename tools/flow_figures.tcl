# ============================================================================
# flow_figures.tcl  slack and violations of the routed ring counter
# ============================================================================
# Run from the checkout root after sh flow/run.sh:
#   openroad -exit -no_init -no_splash tools/flow_figures.tcl
#   tclsh tools/flow_figures.tcl ?WORK?
# WORK is the flow's work folder, from the argument, then FLOW_WORK, then
# build/flow. Timing is read in two child openroad sessions, each with one
# corner loaded, because several corners in one session mix the latency of
# the divided ring clock. Both corners use the flow's own 6_final.spef, a
# single extraction without RC corners.
#
# violations = routing DRC violations left by detailed routing (the route
# stage metric) + max slew, max capacitance and max fanout violators at the
# slow corner + the same at the fast corner. A pin that fails at both
# corners is counted twice.

namespace eval figures {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]
    variable folder ihp-sg13g2/ring_counter/base
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable early_derate 0.95
    variable late_derate  1.05
    variable checks {max_slew max_capacitance max_fanout}
}

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

proc figures::require {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {![file readable $path]} {
        error "$path: not readable"
    }
    if {[file size $path] == 0} {
        error "$path: empty file"
    }
    return $path
}

proc figures::slurp {path} {
    set channel [open [require $path] r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    return $text
}

# Paths of every input, checked before any session starts.
proc figures::inputs {work} {
    variable folder
    variable libraries
    set results [file join $work results $folder]
    set logs    [file join $work logs $folder]
    set paths [dict create \
        odb     [file join $results 6_final.odb] \
        sdc     [file join $results 6_final.sdc] \
        spef    [file join $results 6_final.spef] \
        metrics [file join $logs 5_2_route.json]]

    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    dict for {corner name} $libraries {
        dict set paths $corner [file join $cells $name]
    }

    dict for {key path} $paths {
        require $path
    }
    return $paths
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

# Worst slack from report_worst_slack text, side max or min. An unconstrained
# design reports INF, which is refused.
proc figures::worst_slack {text side} {
    variable number
    set found [regexp -all -inline -line "^\\s*worst slack $side\\s+(\\S+)\\s*\$" $text]
    if {![llength $found]} {
        error "no 'worst slack $side' line"
    }
    if {[llength $found] > 2} {
        error "more than one 'worst slack $side' line"
    }
    set value [lindex $found 1]
    if {![regexp "^$number\$" $value]} {
        error "worst slack $side is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Count printed by the child session as 'NAME_violations = N'.
proc figures::violation_count {text name} {
    set found [regexp -all -inline -line "^\\s*${name}_violations\\s*=\\s*(\\S+)\\s*\$" $text]
    if {![llength $found]} {
        error "no '${name}_violations' line"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "${name}_violations is '$value', not a count"
    }
    return [scan $value %d]
}

# Sum of the electrical checks in one session's text.
proc figures::electrical_violations {text} {
    variable checks
    set total 0
    foreach check $checks {
        incr total [violation_count $text $check]
    }
    return $total
}

# Routing DRC count from the route stage metrics (flat JSON object).
proc figures::drc_violations {text} {
    set key detailedroute__route__drc_errors
    if {![regexp "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" $text -> value]} {
        error "no $key metric"
    }
    if {![string is digit -strict $value]} {
        error "$key is '$value', not a count"
    }
    return [scan $value %d]
}

# Driver pins from report_parasitic_annotation -report_unannotated, as
# {unannotated partial}. The counts in the headings must match the lists.
proc figures::unannotated_drivers {text} {
    set lists {unannotated {} partial {}}
    set counts {}
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            set current unannotated
            dict set counts $current $count
        } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
            set current partial
            dict set counts $current $count
        } elseif {$line ne "" && $current ne ""} {
            dict lappend lists $current $line
        }
    }
    foreach kind {unannotated partial} {
        if {![dict exists $counts $kind]} {
            error "no count of $kind drivers in the annotation report"
        }
        if {[llength [dict get $lists $kind]] != [dict get $counts $kind]} {
            error "annotation report lists [llength [dict get $lists $kind]] $kind drivers, not [dict get $counts $kind]"
        }
    }
    return [list [dict get $lists unannotated] [dict get $lists partial]]
}

proc figures::format_lines {setup hold violations} {
    return [join [list \
        [format "setup_slack_ns = %.3f" $setup] \
        [format "hold_slack_ns = %.3f" $hold] \
        "violations = $violations"] "\n"]
}

# ----------------------------------------------------------------------------
# Timing sessions
# ----------------------------------------------------------------------------

# Body of a child session, run inside openroad with one corner loaded.
proc figures::timing_session {corner} {
    variable early_derate
    variable late_derate
    set paths [inputs $::env(FLOW_FIGURES_WORK)]

    read_liberty [dict get $paths $corner]
    read_db      [dict get $paths odb]
    read_sdc     [dict get $paths sdc]
    read_spef    [dict get $paths spef]

    # The final SDC carries the derates already. They are set again so that
    # the figures never depend on what write_sdc kept.
    set_timing_derate -early $early_derate
    set_timing_derate -late  $late_derate

    # Only drivers without a net, such as the tree's dummy loads, may lack
    # parasitics. Anything else means the SPEF does not fit the database.
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    lassign [unannotated_drivers [sta::redirect_string_end]] bare partial
    set missing $partial
    foreach name $bare {
        set pin [get_pins -quiet $name]
        if {$pin eq "" || [$pin net] ne "NULL"} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "drivers without parasitics: [lrange $missing 0 9]"
    }

    puts "corner = $corner"
    if {$corner eq "slow"} {
        report_worst_slack -max -digits 4
    } else {
        report_worst_slack -min -digits 4
    }

    # The violation counters need the limit checks that this report starts.
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "max_slew_violations = [sta::max_slew_violation_count]"
    puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
    puts "max_fanout_violations = [sta::max_fanout_violation_count]"
}

proc figures::openroad_command {} {
    set found [auto_execok openroad]
    if {$found eq ""} {
        error "openroad is not on PATH"
    }
    return $found
}

# Runs one child session and returns its output.
proc figures::session {work corner} {
    variable script
    set ::env(FLOW_FIGURES_WORK)   $work
    set ::env(FLOW_FIGURES_CORNER) $corner
    set status [catch {
        exec {*}[openroad_command] -exit -no_init -no_splash -threads 1 $script 2>@1
    } output]
    unset ::env(FLOW_FIGURES_WORK) ::env(FLOW_FIGURES_CORNER)

    if {$status} {
        set tail [lrange [split [string trim $output] "\n"] end-9 end]
        error "$corner session failed:\n[join $tail \n]"
    }
    if {![regexp -line "^corner = $corner\$" $output]} {
        error "$corner session printed no results"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc figures::work_folder {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh tools/flow_figures.tcl ?WORK?"
    }
    if {[llength $arguments] == 1} {
        return [file normalize [lindex $arguments 0]]
    }
    if {[info exists ::env(FLOW_WORK)] && $::env(FLOW_WORK) ne ""} {
        return [file normalize $::env(FLOW_WORK)]
    }
    return [file join $root build flow]
}

proc figures::main {arguments} {
    if {[catch {
        set work  [work_folder $arguments]
        set paths [inputs $work]

        set slow [session $work slow]
        set fast [session $work fast]

        set setup [worst_slack $slow max]
        set hold  [worst_slack $fast min]
        set violations [expr {
            [drc_violations [slurp [dict get $paths metrics]]]
            + [electrical_violations $slow]
            + [electrical_violations $fast]}]
    } message]} {
        puts stderr "flow_figures: $message"
        return 1
    }
    puts [format_lines $setup $hold $violations]
    return 0
}

# Child session, main run, or a plain source from the tests.
if {[info exists ::env(FLOW_FIGURES_CORNER)]} {
    if {[catch {figures::timing_session $::env(FLOW_FIGURES_CORNER)} message]} {
        puts stderr "flow_figures: $message"
        exit 1
    }
} elseif {[info commands ::ord::get_db] ne ""
        || ([info exists argv0]
            && [file normalize $argv0] eq $figures::script)} {
    exit [figures::main [expr {[info exists argv] ? $argv : {}}]]
}
