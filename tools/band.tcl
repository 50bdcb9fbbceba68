#!/usr/bin/env tclsh
# ============================================================================
# band.tcl  production-test band record from the ring runs
# ============================================================================

namespace eval band {
    variable config records/band.toml
    variable fault  tests/faults/weak_pullup.patch
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc band::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Corner names and processes of the configuration, in its order.
proc band::corners {path} {
    set corners {}
    foreach section [lrange [split [string map {"\[\[" \x01} [slurp $path]] \x01] 1 end] {
        if {![string match "corner\]\]*" $section]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $section -> name]
                || ![regexp -line {^process\s*=\s*"([^"]+)"} $section -> process]} {
            error "$path: a corner without a name or process"
        }
        lappend corners $name $process
    }
    if {[llength $corners] == 0} {
        error "$path: no corners"
    }
    return $corners
}

# Figures that post.tcl printed for one run, as a dict.
proc band::figures {folder} {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        error "$path: no such file; the run gave no figures"
    }
    set figures {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach {name type} {t_ret double ret_share_pct double code entier} {
        if {![dict exists $figures $name]} {
            error "$path: no figure '$name'"
        }
        if {![string is $type -strict [dict get $figures $name]]} {
            error "$path: $name is '[dict get $figures $name]', not a number"
        }
    }
    return $figures
}

# The run of a corner without mismatch, then its samples.
proc band::corner_runs {runs corner} {
    set base [file join $runs spec ring]
    set nominal [figures [file join $base $corner]]
    set samples {}
    foreach folder [lsort -dictionary [glob -nocomplain -types d [file join $base ${corner}_sample_*]]] {
        lappend samples [figures $folder]
    }
    return [list $nominal $samples]
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc band::range {values format} {
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return "[format $format $low] to [format $format $high]"
}

proc band::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc band::title {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule\n" : "$text\n$rule\n"}]
}

# One paragraph, filled to 76 columns, never parting a number from its unit.
proc band::paragraph {text} {
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[llength $words] && [regexp {^(ns|us|MHz|V|C|min|s|counts)[.,)]*$} $word]
                && [string is double -strict [lindex $words end]]} {
            lset words end "[lindex $words end] $word"
        } else {
            lappend words $word
        }
    }
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}

proc band::duration {seconds} {
    return [format "%d min %d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

proc band::write {runs output} {
    variable config
    variable fault

    set corners [corners $config]
    set start [string trim [slurp [file join $runs start]]]
    set end   [string trim [slurp [file join $runs end]]]
    set elapsed [expr {$end - $start}]

    # codes of the product
    set codes {}
    set rows {}
    set count {}
    foreach {corner process} $corners {
        lassign [corner_runs [file join $runs product_$corner] $corner] nominal samples
        if {[llength $samples] == 0} {
            error "$runs: no mismatch samples at $corner"
        }
        set all [linsert $samples 0 $nominal]
        lappend count [llength $samples]
        foreach run $all {
            lappend codes [dict get $run code]
        }
        lappend rows [list $corner $process \
            [format %.4f [dict get $nominal t_ret]] \
            [dict get $nominal code] \
            [range [lmap run $samples {dict get $run t_ret}] %.4f] \
            [range [lmap run $samples {dict get $run code}] %d] \
            [range [lmap run $all {dict get $run ret_share_pct}] %.1f]]
    }
    set count [lsort -unique $count]
    if {[llength $count] != 1} {
        error "$runs: corners with different sample counts ($count)"
    }
    set low  [expr {[tcl::mathfunc::min {*}$codes] - 1}]
    set high [expr {[tcl::mathfunc::max {*}$codes] + 1}]

    # the fault at the corners it was run at
    set faultRows {}
    set caught {}
    set missed {}
    foreach {corner process} $corners {
        set folder [file join $runs weak_pullup_$corner spec ring $corner]
        if {![file isdirectory $folder]} {
            continue
        }
        set good [dict get [figures [file join $runs product_$corner spec ring $corner]] code]
        set bad  [dict get [figures $folder] code]
        set inside [expr {$bad >= $low && $bad <= $high}]
        lappend [expr {$inside ? "missed" : "caught"}] $corner
        lappend faultRows [list $corner $good $bad [expr {$bad - $good}] \
            [expr {$inside ? "inside, passes" : "outside, fails"}]]
    }
    if {[llength $faultRows] == 0} {
        error "$runs: no run of the fault"
    }
    if {[llength $missed] == 0} {
        set verdict "The band catches the fault at every corner it was run at."
    } elseif {[llength $caught] == 0} {
        set verdict "The band does not catch the fault at [join $missed { or }]. A part with this fault passes the production test."
    } else {
        set verdict "The band catches the fault at [join $caught {, }] but not at [join $missed {, }]. A part with this fault at [join $missed { or }] passes the production test."
    }

    set width [expr {$high - $low}]
    set spread 0
    foreach {corner process} $corners {
        lassign [corner_runs [file join $runs product_$corner] $corner] nominal samples
        set sampleCodes [lmap run $samples {dict get $run code}]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$sampleCodes] - [tcl::mathfunc::min {*}$sampleCodes])}]
    }

    set text [title "gpio_out production-test band" = 1]
    append text \n [paragraph {
        This file is generated by tools/band.tcl from the runs of `make band`.
        The generator and records/band.toml are edited, never this file.
    }]
    append text [paragraph [subst {
        The tester reads the delay code at 25 C, vdd 1.2 V and vddio 3.3 V,
        so the band is set over the process corners at that condition alone.
        Each corner was run once without mismatch and with $count fixed-seed
        mismatch samples (`signoff sim records/band.toml ring --corner C
        --samples $count`). The ring bench, bench/ring.sp, runs the ring alone
        with its pin load and the counter's first flip-flop, and takes the
        mean period T over the ret rises from 15 ns to 125 ns. The code of the
        1024-cycle window (10.24 us at 100 MHz) is derived from T as
        floor(10.24 us / (2 T)) and was not counted by the counter. The core
        is the extraction of its drawn layout, and in_buf, out_stage,
        ret_stage and count_header are their schematics. Resistors, capacitors
        and bipolars are typical at every corner. The run took
        [duration $elapsed] of wall time with three simulations at once.
    }]]
    append text [title "1. Ring period and code" =] \n
    append text [paragraph {
        The figures of each corner without mismatch and the range over its
        samples are given below. The ret_stage share covers both.
    }]
    append text [table {Corner Process "Period (ns)" Code "Period over samples (ns)" "Code over samples" "ret_stage share (%)"} $rows] \n
    append text [title "2. Band" =] \n
    append text [paragraph [subst {
        A part passes when its code lies between $low and $high. These are the
        lowest and the highest code of section 1, over corners and samples,
        with one count on each side for the counter's own uncertainty. The
        band is $width counts wide, and mismatch spreads the code of one
        corner over at most $spread counts.
    }]]
    append text [title "3. Weak pull-up" =] \n
    append text [paragraph [subst {
        The planted fault $fault (the output PMOS with 7 of its 15 fingers)
        was applied to a copy of the sources in build/band, never to the
        product, and the ring was run without mismatch at the corners below.
    }]]
    append text [table {Corner "Code, product" "Code, weak pull-up" Change "Against the band"} $faultRows] \n
    append text [string trimright [paragraph $verdict]] \n
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/band.tcl RUNS OUTPUT"
        exit 2
    }
    if {[catch {band::write {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
