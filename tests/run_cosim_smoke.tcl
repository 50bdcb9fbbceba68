#!/usr/bin/env tclsh
# ============================================================================
# run_cosim_smoke.tcl  d_cosim smoke test of the ring counter
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

set window      32
set clk_period  10.0
set ring_period 3.0
set expected    [expr {$window * $clk_period / (2.0 * $ring_period)}]
set time_limit  300

proc finish {ok message} {
    puts $message
    if {$ok} {
        puts "1 passed, 0 failed"
        exit 0
    }
    puts "0 passed, 1 failed"
    exit 1
}

# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------
foreach tool {iverilog ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        finish 0 "FAIL: $tool not found"
    }
}

set deck    [file join $root tests cases cosim_smoke.sp]
set sources [list [file join $root bench ring_counter_cosim.sv] \
                  [file join $root rtl ring_counter.sv]]
foreach path [list $deck {*}$sources /usr/local/lib/ngspice/ivlng.so \
                  /usr/local/lib/ngspice/ivlng.vpi] {
    if {![file readable $path]} {
        finish 0 "FAIL: $path not found"
    }
}

# ----------------------------------------------------------------------------
# Scratch folder
# ----------------------------------------------------------------------------
set scratch_root /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch_root $env(TMPDIR)
}
set scratch [file join $scratch_root cosim_smoke.[pid].[clock milliseconds]]
file mkdir $scratch

set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1"
close $channel
set env(OMP_NUM_THREADS) 1

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
set vvp [file join $scratch ring_counter_cosim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
    puts $output
    finish 0 "FAIL: iverilog did not build $vvp (scratch kept in $scratch)"
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# ngspice sometimes hangs instead of exiting when d_cosim cannot open the
# vvp file, so the run is bounded by timeout.
set log [file join $scratch cosim_smoke.log]
cd $scratch
set status 0
if {[catch {exec timeout -k 10 $time_limit ngspice -b $deck >& $log} result options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
    } else {
        set status -1
    }
}

set channel [open $log r]
set lines [split [read $channel] \n]
close $channel

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
set problems {}
if {$status == 124 || $status == 137} {
    lappend problems "ngspice did not finish within $time_limit s"
} elseif {$status != 0} {
    lappend problems "ngspice exited with status $status"
}

# d_cosim reports a missing vvp file or a port count mismatch only as a
# message or a warning, with exit status 0.
set code_value ""
foreach line $lines {
    if {[regexp -nocase {error|warning|unable to|cannot|failed|abort} $line]} {
        lappend problems "ngspice: [string trim $line]"
    }
    if {[regexp {^code = (\S*)\s*$} $line -> value]} {
        set code_value $value
    }
}

if {$code_value eq ""} {
    lappend problems "no code line in the ngspice output"
} elseif {![string is integer -strict $code_value]} {
    lappend problems "code '$code_value' is not an integer"
} elseif {abs($code_value - $expected) > 1.0} {
    lappend problems [format "code %d, expected %.2f +/- 1" $code_value $expected]
}

if {[llength $problems] == 0} {
    cd $root
    file delete -force $scratch
    finish 1 [format "cosim_smoke: code %d, expected %.2f +/- 1" \
                  $code_value $expected]
}

foreach problem $problems {
    puts "FAIL: $problem"
}
finish 0 "cosim_smoke: log kept in $log"
