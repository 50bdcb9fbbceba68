#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  runs the project's own tests and totals them
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set tests {
    {measure        {tclsh tools/test_measure.tcl}}
    {band           {tclsh tools/test_band.tcl}}
    {verilog_spice  {tclsh tools/test_verilog_spice.tcl}}
    {ring_counter   {sh -c "iverilog -g2012 -o build/ring_counter_tb.vvp tb/ring_counter_tb.sv rtl/ring_counter.sv && vvp -n build/ring_counter_tb.vvp"}}
    {cosim_smoke    {tclsh tests/run_cosim_smoke.tcl}}
    {rules          {sh -c "$PYTHON_EXE layout/test_rules.py"}}
    {sizing         {tclsh tools/test_sizing.tcl}}
    {flow_figures   {tclsh tools/test_flow_figures.tcl}}
}

set passed 0
set failed 0
set broken {}

foreach entry $tests {
    lassign $entry name command
    puts "== $name"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output

    # A suite counts only through its closing line. One that printed none,
    # or exited non-zero while claiming no failure, is counted as broken.
    set counted [regexp -line {^(\d+) passed, (\d+) failed$} [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end] -> good bad]
    if {!$counted} {
        lappend broken $name
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        lappend broken $name
    }
}

foreach name $broken {
    puts "broken suite: $name"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
