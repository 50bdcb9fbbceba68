#!/usr/bin/env tclsh
# ============================================================================
# test_flow_figures.tcl  tests of the flow figure reader
# ============================================================================

package require fileutil

set here [file dirname [file normalize [info script]]]
set tool [file join $here flow_figures.tcl]
source $tool

set scratch [fileutil::maketempdir -prefix flow_figures_test_]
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

# Script must return expected exactly.
proc same {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {$result ne $expected} {
        fail $name "got '$result', expected '$expected'"
    } else {
        pass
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

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A work folder with every flow file present, each holding text.
proc fake_work {name} {
    set work [file join $::scratch $name]
    set results [file join $work results $figures::folder]
    set logs    [file join $work logs $figures::folder]
    foreach file {6_final.odb 6_final.sdc 6_final.spef} {
        write_text [file join $results $file] "garbled $file\n"
    }
    write_text [file join $logs 5_2_route.json] \
        "{\n    \"detailedroute__route__drc_errors\": 0\n}\n"
    return $work
}

# Runs the tool under tclsh, returns {status stdout stderr}.
proc run_tool {work} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::tool $work >$out 2>$err
    }]
    return [list $status [fileutil::cat $out] [fileutil::cat $err]]
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
set report "Found 0 unannotated drivers.\nworst slack max 0.1345\n"
near "setup slack from a report" {figures::worst_slack $report max} 0.1345 1e-9
near "negative hold slack" {figures::worst_slack "worst slack min -0.0420\n" min} -0.042 1e-9
near "slack in exponent form" {figures::worst_slack "worst slack max 1.5e-01" max} 0.15 1e-9

fails "slack of an unconstrained design" \
    {figures::worst_slack "worst slack max INF\n" max} "*'INF', not a number"
fails "slack of the other side" \
    {figures::worst_slack "worst slack min 0.2\n" max} "no 'worst slack max' line"
fails "slack missing from the text" \
    {figures::worst_slack "Error: no liberty\n" min} "no 'worst slack min' line"
fails "slack reported twice" \
    {figures::worst_slack "worst slack max 0.1\nworst slack max 0.2\n" max} "more than one*"
fails "garbled slack" \
    {figures::worst_slack "worst slack max 0.1x\n" max} "*'0.1x', not a number"

# ----------------------------------------------------------------------------
# Electrical violations
# ----------------------------------------------------------------------------
set counts "max_slew_violations = 2\nmax_capacitance_violations = 0\nmax_fanout_violations = 3\n"
same "slew count" {figures::violation_count $counts max_slew} 2
same "electrical sum" {figures::electrical_violations $counts} 5

fails "missing fanout count" \
    {figures::electrical_violations "max_slew_violations = 0\nmax_capacitance_violations = 0\n"} \
    "no 'max_fanout_violations' line"
fails "negative count" \
    {figures::violation_count "max_slew_violations = -1\n" max_slew} "*'-1', not a count"
fails "garbled count" \
    {figures::violation_count "max_slew_violations = many\n" max_slew} "*'many', not a count"

# ----------------------------------------------------------------------------
# Routing DRC metric
# ----------------------------------------------------------------------------
set metrics "{\n  \"detailedroute__route__drc_errors__iter:0\": 52,\n  \"detailedroute__route__drc_errors\": 7,\n  \"detailedroute__route__wirelength\": 3500\n}"
same "final DRC count, not an iteration's" {figures::drc_violations $metrics} 7
same "DRC count last in the object" {figures::drc_violations "{\"detailedroute__route__drc_errors\": 0}"} 0

fails "DRC metric missing" \
    {figures::drc_violations "{\"detailedroute__route__wirelength\": 3500}"} "no detailedroute__route__drc_errors*"
fails "DRC metric garbled" \
    {figures::drc_violations "{\"detailedroute__route__drc_errors\": \"N/A\"}"} "*not a count"

# ----------------------------------------------------------------------------
# Parasitic annotation
# ----------------------------------------------------------------------------
set annotation "Found 2 unannotated drivers.\n clkload0/Y\n clkload1/X\nFound 0 partially unannotated drivers.\n"
same "unannotated drivers listed" {figures::unannotated_drivers $annotation} {{clkload0/Y clkload1/X} {}}
same "fully annotated design" \
    {figures::unannotated_drivers "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"} {{} {}}

fails "annotation list shorter than its count" \
    {figures::unannotated_drivers "Found 3 unannotated drivers.\n a/Y\nFound 0 partially unannotated drivers.\n"} \
    "*lists 1 unannotated drivers, not 3"
fails "annotation report cut short" \
    {figures::unannotated_drivers "Found 0 unannotated drivers.\n"} "no count of partial drivers*"

# ----------------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------------
same "three lines" {figures::format_lines 0.1345 -0.0042 0} \
    "setup_slack_ns = 0.135\nhold_slack_ns = -0.004\nviolations = 0"

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------
set empty [file join $scratch empty.txt]
write_text $empty " \n"
fails "missing file" {figures::slurp [file join $scratch none.txt]} "*none.txt: no such file"
fails "empty file" {figures::slurp $empty} "*empty.txt: empty file"

set work [fake_work no_spef]
file delete [file join $work results $figures::folder 6_final.spef]
fails "work folder without the SPEF" {figures::inputs $work} "*6_final.spef: no such file"

set work [fake_work empty_sdc]
write_text [file join $work results $figures::folder 6_final.sdc] ""
fails "work folder with an empty SDC" {figures::inputs $work} "*6_final.sdc: empty file"

set outcome [run_tool [file join $scratch nowhere]]
same "tool exits non-zero on a missing folder" {lindex $outcome 0} 1
same "tool prints no figure on a missing folder" {lindex $outcome 1} ""
same "tool names the missing file" \
    {string match "flow_figures: *6_final.odb: no such file*" [lindex $outcome 2]} 1

# Needs openroad: the child session must fail on a garbled database.
if {[auto_execok openroad] ne ""} {
    set outcome [run_tool [fake_work garbled]]
    same "tool exits non-zero on a garbled database" {lindex $outcome 0} 1
    same "tool prints no figure on a garbled database" {lindex $outcome 1} ""
    same "tool names the failed session" \
        {string match "flow_figures: slow session failed*" [lindex $outcome 2]} 1
} else {
    puts "skipped: openroad is not on PATH"
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
