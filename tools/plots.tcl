#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl  datasheet plots from the last sign-off run
# ============================================================================

package require csv
source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval plots {
    variable corners   {tt ss_cold ss_hot ff_cold ff_hot}
    variable tpd_limit 2.0
    variable dcd_limit 10.0
    variable width     640
    variable height    400

    variable colours {
        tt      #000000
        ss_cold #1f4e9c
        ss_hot  #b2182b
        ff_cold #4fa6e0
        ff_hot  #f08c30
    }
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc plots::require {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

proc plots::read_values {path} {
    set channel [open [require $path] r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    # header check
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path:1: header is '$header', not row,where,value,unit,netlist"
    }

    # figure rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            error "$path:$number: unbalanced quotes in '$line'"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![measure::is_number [lindex $fields 2]]} {
            error "$path:$number: cannot parse '$line'"
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# Rows printed for information repeat a gating row at the same point, so a
# point may appear once under each name; differing copies are refused.
proc plots::figure {rows names where unit} {
    set found {}
    foreach fields $rows {
        lassign $fields row place value given
        if {$row in $names && $place eq $where} {
            if {$given ne $unit} {
                error "values.csv: $row at $where is in '$given', not '$unit'"
            }
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "values.csv: no [join $names { or }] at $where"
    }
    if {[llength [lsort -unique -real $found]] > 1} {
        error "values.csv: [join $names { or }] at $where has several values: $found"
    }
    return [lindex $found 0]
}

# The netlist column of values.csv reads schematic whenever any cell of a
# bench is one, and only the core has a layout. Whether the core itself was
# extracted shows in the run's netlists folder instead.
proc plots::kind {run} {
    set name [file tail [file normalize $run]]
    set run_kind [expr {[string match *.sim.* $name] ? "bench run" : "sign-off run"}]
    if {[file isfile [file join $run netlists ls_core.spice]]} {
        return "$run_kind, core extracted from layout"
    }
    return "$run_kind, core on its schematic"
}

# Waveforms of one bench at each corner, with the gnuplot column number of
# each named column and the named parameters of the corner's run
proc plots::bench_waves {run bench names keys} {
    variable corners
    set waves {}
    foreach corner $corners {
        set path [file join $run spec $bench $corner $bench.dat]
        set wave [measure::read_waves $path]

        # gnuplot column numbers
        set columns [dict keys [dict get $wave columns]]
        foreach name $names {
            measure::column $wave $name
            dict set wave index $name [expr {[lsearch -exact $columns $name] + 1}]
        }

        set params [measure::read_params [file join [file dirname $path] $bench.par]]
        foreach key $keys {
            dict set wave $key [measure::param $params $key]
        }
        dict set waves $corner $wave
    }
    return $waves
}

# Settled vddio current of the held bench's pin with its input high, as vdd
# and current pairs for each level, up the staircase and down it
proc plots::held_points {run} {
    variable corners
    set points {}
    foreach corner $corners {
        set folder [file join $run spec vdd_held $corner]
        set wave   [measure::read_waves [file join $folder vdd_held.dat]]
        set params [measure::read_params [file join $folder vdd_held.par]]
        set pairs [lmap level [post::held_levels $wave $params] {
            format "%.3f %.6g" [dict get $level vdd] [expr {max([dict get $level current1], 1e-4)}]
        }]
        set top [expr {[llength $pairs] / 2}]
        dict set points $corner [list [lrange $pairs 0 $top] [lrange $pairs $top+1 end]]
    }
    return $points
}

# Each nominal run folder must have its figure in values.csv. The mismatch
# samples, in folders ending _sample_N, fall outside the pattern and are left
# out.
proc plots::dcd_points {run rows} {
    variable corners
    set folder [file join $run spec dcd]
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    set names [lsort -unique [lmap fields $rows {
        if {![string match dcd* [lindex $fields 0]]} continue
        lindex $fields 0
    }]]

    # corner, Mb/s, percent
    set points {}
    foreach path [glob -nocomplain -types d -directory $folder *] {
        set place [file tail $path]
        if {![regexp {^(.+)_bit_ns_([0-9.]+)$} $place -> corner bit] || $corner ni $corners} {
            continue
        }
        require [file join $path dcd.dat]
        set value [figure $rows $names "$corner bit_ns=$bit" %]
        lappend points [list $corner [expr {1000.0 / $bit}] $value]
    }

    # every corner present
    foreach corner $corners {
        if {[lsearch -exact -index 0 $points $corner] < 0} {
            error "$folder: no dcd run at corner $corner"
        }
    }
    return [lsort -real -index 1 $points]
}

# ----------------------------------------------------------------------------
# Gnuplot
# ----------------------------------------------------------------------------

proc plots::terminal {} {
    variable width
    variable height
    set name png
    if {![catch {exec gnuplot -e "set terminal pngcairo"}]} {
        set name pngcairo
    }
    return "set terminal $name size $width,$height noenhanced font \",9\""
}

proc plots::preamble {terminal output} {
    variable corners
    variable colours
    set lines [list $terminal "set output '$output'" "set grid lc rgb '#d0d0d0'"]
    set type 0
    foreach corner $corners {
        lappend lines "set linetype [incr type] lc rgb '[dict get $colours $corner]' lw 1.5 pt [expr {$type + 3}]"
    }
    return [join $lines "\n"]
}

proc plots::datablock {name lines} {
    return "\$$name << EOD\n[join $lines "\n"]\nEOD"
}

# Gnuplot draws into OUTPUT.part, which main renames once all of them are
# drawn, because gnuplot leaves a half-drawn file behind when a plot command
# fails. Any text on stderr, warnings included, counts as failure.
proc plots::draw {terminal output body} {
    set script "[preamble $terminal $output.part]\n$body\nunset output\n"
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed on [file tail $output]: $message"
    }
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

proc plots::pin_waveforms {terminal output waves kind} {
    variable corners

    # input edges of the first corner
    set first [dict get $waves [lindex $corners 0]]
    set mid   [expr {[dict get $first vdd] / 2.0}]
    set rise  [measure::cross $first a $mid rise]
    set fall  [measure::cross $first a $mid fall $rise]

    set lines [list \
        "set multiplot title \"delay bench: pin and input into 2 pF, every corner\\n$kind\"" \
        "set ytics nomirror"]

    # pin above, input below
    set panels {
        rise 0.11 0.535 "rising edge"
        fall 0.555 0.98 "falling edge"
    }
    foreach {edge left right label} $panels {
        set start [expr {([set $edge] - 0.5e-9) * 1e9}]
        set stop  [expr {$start + 4.0}]
        foreach {signal top bottom} {pad 0.80 0.38 a 0.31 0.12} {
            lappend lines \
                "set lmargin at screen $left" "set rmargin at screen $right" \
                "set tmargin at screen $top"  "set bmargin at screen $bottom" \
                "set xrange \[$start:$stop\]"
            if {$signal eq "pad"} {
                lappend lines "set format x ''" "unset xlabel" "set ylabel 'pad (V)'" \
                    "set yrange \[-0.2:3.8\]" "set ytics 1" "set title '$label'" \
                    [expr {$edge eq "rise" ? "set key bottom right" : "unset key"}]
            } else {
                lappend lines "set format x '%g'" "set xlabel 'time (ns)'" "set ylabel 'a (V)'" \
                    "set yrange \[-0.15:1.45\]" "set ytics 0.5" "unset title" "unset key"
            }
            if {$edge eq "fall"} {
                lappend lines "unset ylabel" "set format y ''"
            } else {
                lappend lines "set format y '%g'"
            }
            set curves {}
            set type 0
            foreach corner $corners {
                set wave [dict get $waves $corner]
                set column [dict get $wave index $signal]
                lappend curves "'[dict get $wave file]' skip 1 using (\$1*1e9):$column\
                    with lines lt [incr type] title '$corner'"
            }
            lappend lines "plot [join $curves {, }]"
        }
    }
    lappend lines "unset multiplot"
    draw $terminal $output [join $lines "\n"]
}

# Enable and disable of the oe_timing bench at tt and ss_hot: pin 1 driven
# high with 1 kohm to vss, pin 2 driven low with 1 kohm to vddio.
proc plots::oe_waveforms {terminal output waves kind} {
    variable colours
    set first [dict get $waves tt]
    set mid   [expr {[dict get $first vdd] / 2.0}]
    set on    [measure::cross $first oe $mid rise]
    set off   [measure::cross $first oe $mid fall $on]

    set lines [list \
        "set multiplot title \"oe_timing bench: pins into 2 pF and 1 kohm, tt and ss_hot\\n$kind\"" \
        "set ytics nomirror"]
    set panels {
        on  0.11 0.535 "enable"
        off 0.555 0.98 "disable"
    }
    foreach {edge left right label} $panels {
        set start [expr {([set $edge] - 0.5e-9) * 1e9}]
        set stop  [expr {$start + 4.0}]
        foreach {signal top bottom} {pins 0.80 0.38 oe 0.31 0.12} {
            lappend lines \
                "set lmargin at screen $left" "set rmargin at screen $right" \
                "set tmargin at screen $top"  "set bmargin at screen $bottom" \
                "set xrange \[$start:$stop\]"
            if {$signal eq "pins"} {
                lappend lines "set format x ''" "unset xlabel" "set ylabel 'pad (V)'" \
                    "set yrange \[-0.2:3.8\]" "set ytics 1" "set title '$label'" \
                    [expr {$edge eq "on" ? "set key center right" : "unset key"}]
            } else {
                lappend lines "set format x '%g'" "set xlabel 'time (ns)'" "set ylabel 'oe (V)'" \
                    "set yrange \[-0.15:1.45\]" "set ytics 0.5" "unset title" "unset key"
            }
            if {$edge eq "off"} {
                lappend lines "unset ylabel" "set format y ''"
            } else {
                lappend lines "set format y '%g'"
            }
            set curves {}
            foreach corner {tt ss_hot} {
                set wave [dict get $waves $corner]
                set colour [dict get $colours $corner]
                set names [expr {$signal eq "pins" ? {pad1 pad2} : {oe}}]
                set dash 0
                foreach name $names {
                    incr dash
                    set column [dict get $wave index $name]
                    set title [expr {$signal eq "pins" ? "$corner $name" : $corner}]
                    lappend curves "'[dict get $wave file]' skip 1 using (\$1*1e9):$column\
                        with lines lc rgb '$colour' lw 1.5 dt $dash title '$title'"
                }
            }
            lappend lines "plot [join $curves {, }]"
        }
    }
    lappend lines "unset multiplot"
    draw $terminal $output [join $lines "\n"]
}

proc plots::delay_corners {terminal output rows kind} {
    variable corners
    variable tpd_limit
    set table {}
    foreach corner $corners {
        lappend table [list $corner [figure $rows tpd_rise $corner ns] [figure $rows tpd_fall $corner ns]]
    }

    # Two bars in a cluster sit at -1/6 and +1/6 of the corner's slot.
    set body [join [list \
        [datablock delay [lmap entry $table {join $entry " "}]] \
        "set title \"delay bench: propagation delay into 2 pF\\n$kind\"" \
        "set style data histograms" \
        "set style histogram clustered gap 1" \
        "set style fill solid 0.85 border -1" \
        "set xrange \[-0.6:[expr {[llength $corners] - 0.4}]\]" \
        "set yrange \[0:[expr {$tpd_limit * 1.25}]\]" \
        "set xlabel 'corner'" \
        "set ylabel 'propagation delay (ns)'" \
        "set key top left" \
        "set grid noxtics" \
        "plot \$delay using 2:xtic(1) lc rgb '#3a6fb0' title 'tpd_rise, pin rising',\
            '' using 3 lc rgb '#8fb8e0' title 'tpd_fall, pin falling',\
            '' using (\$0-1.0/6):(\$2):(sprintf('%.2f', \$2)) with labels offset 0,0.6 notitle,\
            '' using (\$0+1.0/6):(\$3):(sprintf('%.2f', \$3)) with labels offset 0,0.6 notitle,\
            $tpd_limit with lines dt 2 lw 2 lc rgb '#c00000' title 'limit [format %g $tpd_limit] ns'"] "\n"]
    draw $terminal $output $body
}

proc plots::dcd_bitrate {terminal output points kind} {
    variable corners
    variable dcd_limit
    set blocks {}
    set curves {}
    set type 0
    foreach corner $corners {
        set lines [lmap point $points {
            expr {[lindex $point 0] eq $corner ? [join [lrange $point 1 2] " "] : [continue]}
        }]
        lappend blocks [datablock dcd_$corner $lines]
        lappend curves "\$dcd_$corner using 1:2 with linespoints lt [incr type] ps 1.3 title '$corner'"
    }
    set rates   [lmap point $points {lindex $point 1}]
    set values  [lmap point $points {expr {abs([lindex $point 2])}}]
    set top     [expr {max($dcd_limit * 1.5, [tcl::mathfunc::max {*}$values] * 1.2)}]
    set fastest [tcl::mathfunc::max {*}$rates]

    set body [join [list {*}$blocks \
        "set title \"dcd bench: duty-cycle distortion of a 1010 pattern into 2 pF\\n$kind\"" \
        "set xrange \[0:[expr {$fastest * 1.25}]\]" \
        "set yrange \[-$top:$top\]" \
        "set xlabel 'bit rate (Mb/s)'" \
        "set ylabel 'duty-cycle distortion (%)'" \
        "set key outside right top Left reverse" \
        "plot [join $curves {, }],\
            $dcd_limit with lines dt 2 lw 2 lc rgb '#c00000' title 'limit +-[format %g $dcd_limit] %',\
            -$dcd_limit with lines dt 2 lw 2 lc rgb '#c00000' notitle"] "\n"]
    draw $terminal $output $body
}

proc plots::vdd_detector {terminal output waves kind} {
    variable corners
    set curves {}
    set type 0
    foreach corner $corners {
        set wave [dict get $waves $corner]
        set x [dict get $wave index vdd]
        set y [dict get $wave index vdd_low]
        lappend curves "'[dict get $wave file]' skip 1 using $x:(\$$y/[dict get $wave vddio])\
            with lines lt [incr type] title '$corner'"
    }
    set body [join [list \
        "set title \"vdd_trip bench: vdd_low on a slow vdd ramp up and down\\n$kind\"" \
        "set xrange \[0.4:1.0\]" \
        "set yrange \[-0.1:1.1\]" \
        "set xlabel 'vdd (V)'" \
        "set ylabel 'vdd_low / vddio'" \
        "set key bottom left" \
        "set arrow from 0.95,-0.1 to 0.95,1.1 nohead dt 2 lw 2 lc rgb '#c00000'" \
        "set label 'rising trip limit' at 0.945,0.5 right tc rgb '#c00000'" \
        "plot [join $curves {, }]"] "\n"]
    draw $terminal $output $body
}

proc plots::vdd_held {terminal output points kind} {
    variable corners
    set blocks {}
    set curves {}
    set type 0
    foreach corner $corners {
        lassign [dict get $points $corner] up down
        lappend blocks [datablock up_$corner $up] [datablock down_$corner $down]
        incr type
        lappend curves "\$up_$corner using 1:2 with linespoints lt $type ps 0.8 title '$corner, vdd stepped up'"
        lappend curves "\$down_$corner using 1:2 with linespoints lt $type dt 3 pt 6 ps 0.8 title '$corner, stepped down'"
    }
    set body [join [list {*}$blocks \
        "set title \"vdd_held bench: settled vddio current, input high, vdd held in 50 mV steps\\n$kind\"" \
        "set logscale y" \
        "set xrange \[0:1.0\]" \
        "set yrange \[1e-4:300\]" \
        "set xlabel 'vdd (V)'" \
        "set ylabel 'vddio current (uA)'" \
        "set key top left maxrows 6 samplen 2" \
        "plot [join $curves {, }],\
            100 with lines dt 2 lw 2 lc rgb '#c00000' title 'limit 100 uA'"] "\n"]
    draw $terminal $output $body
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc plots::main {arguments} {
    # arguments
    if {[llength $arguments] > 2} {
        error "usage: tclsh tools/plots.tcl ?RUN? ?OUT?"
    }
    lassign $arguments run out
    if {$run eq ""} {
        set run build/signoff/gpio_out
    }
    if {$out eq ""} {
        set out doc/plots
    }
    if {![file isdirectory $run]} {
        error "$run: no such run folder"
    }

    # Take the run's own values.csv first: the one in the project root holds
    # whichever sign-off run or sim came last, not necessarily this run.
    set csv [file join $run spec values.csv]
    if {![file isfile $csv]} {
        set csv [file join spec values.csv]
    }
    set rows [read_values $csv]
    puts "figures from $csv"

    # inputs checked before drawing
    set kind     [kind $run]
    set waves    [bench_waves $run delay {a pad} vdd]
    set points   [dcd_points $run $rows]
    set trips    [bench_waves $run vdd_trip {vdd vdd_low} vddio]
    set held     [held_points $run]
    set enable   [bench_waves $run oe_timing {oe pad1 pad2} vdd]
    set terminal [terminal]

    # pictures
    file mkdir $out
    set paths [lmap name {pin_waveforms delay_corners dcd_bitrate vdd_detector vdd_held oe_waveforms} {
        file join $out $name.png
    }]
    try {
        pin_waveforms $terminal [lindex $paths 0] $waves  $kind
        delay_corners $terminal [lindex $paths 1] $rows   $kind
        dcd_bitrate   $terminal [lindex $paths 2] $points $kind
        vdd_detector  $terminal [lindex $paths 3] $trips  $kind
        vdd_held      $terminal [lindex $paths 4] $held   $kind
        oe_waveforms  $terminal [lindex $paths 5] $enable $kind
    } on error {message} {
        foreach path $paths {
            file delete -force $path.part
        }
        error $message
    }
    foreach path $paths {
        file rename -force $path.part $path
        puts [format "%-40s %6d bytes" $path [file size $path]]
    }
}

if {[catch {plots::main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
