# ============================================================================
# measure.tcl  waveform measurements for the benches
# ============================================================================

namespace eval measure {
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

proc measure::is_number {text} {
    variable number
    return [regexp "^$number\$" $text]
}

proc measure::Slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    return $text
}

proc measure::normalize {name} {
    set name [string tolower $name]
    regexp {^v\(([^()]+)\)$} $name -> name
    return $name
}

# Waveforms from ngspice wrdata with wr_singlescale and wr_vecnames. The
# result is a dict holding the file name, the time list and one value list
# per column.
proc measure::read_waves {path} {
    set lines [split [Slurp $path] "\n"]

    # header
    set index 0
    while {[string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    set names {}
    foreach field [regexp -all -inline {\S+} [lindex $lines $index]] {
        if {[is_number $field]} {
            error "$path: no header line of vector names"
        }
        lappend names [normalize $field]
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is '[lindex $names 0]', not time"
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            error "$path: column '$name' appears twice"
        }
        dict set seen $name 1
    }
    set width [llength $names]

    # foreign number forms
    # Tcl would also take nan, inf, hex and a bare integer such as 010 (octal
    # in Tcl 8.6) as numbers. One pass over the body rejects them ahead of
    # the per-field check.
    set body [join [lrange $lines $index+1 end] "\n"]
    set foreign {[^-+.0-9eE\s]|(?:^|\s)[-+]?0[0-9]+(?:\s|$)}
    if {[regexp -indices $foreign $body found]} {
        set before [string range $body 0 [lindex $found 0]]
        set row [expr {$index + 2 + [regexp -all "\n" $before]}]
        BadRow $path $row [lindex $lines $row-1]
    }

    # rows
    set rows {}
    set last -Inf
    set row [expr {$index + 1}]
    foreach line [lrange $lines $index+1 end] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            error "$path:$row: [llength $line] fields, header has $width"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                BadRow $path $row $line
            }
        }
        set time [lindex $line 0]
        if {!($time > $last)} {
            error "$path:$row: time $time does not increase"
        }
        set last $time
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] data rows, need at least 2"
    }

    # columns
    set columns {}
    set position 0
    foreach name $names {
        dict set columns $name [lmap line $rows {lindex $line $position}]
        incr position
    }
    return [dict create file $path time [dict get $columns time] columns $columns]
}

proc measure::BadRow {path row text} {
    foreach field [regexp -all -inline {\S+} $text] {
        if {![is_number $field]} {
            error "$path:$row: '$field' is not a number"
        }
    }
    error "$path:$row: not a row of numbers"
}

# Parameters as lines of name and value. The result holds the file name and
# a dict of values.
proc measure::read_params {path} {
    set values {}
    set count 0
    foreach line [split [Slurp $path] "\n"] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields name value
        if {[llength $fields] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
                || ![is_number $value]} {
            error "$path:$count: expected 'name value', got '[string trim $line]'"
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "$path:$count: parameter '$name' given twice"
        }
        dict set values $name $value
    }
    return [dict create file $path values $values]
}

proc measure::param {params name} {
    if {![dict exists $params values $name]} {
        error "[dict get $params file]: no parameter '$name'"
    }
    return [dict get $params values $name]
}

proc measure::column {wave name} {
    if {![dict exists $wave columns $name]} {
        error "[dict get $wave file]: no column '$name'"
    }
    return [dict get $wave columns $name]
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# A sample counts as high when it is at or above the level, so rises and
# falls always alternate, even where a waveform rests exactly on the level.
proc measure::Scan {wave name level direction after before limit} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is not rise or fall"
    }
    set times  [dict get $wave time]
    set values [column $wave $name]
    set start [lsearch -bisect -real $times $after]
    if {$start < 0} {
        set start 0
    }
    set t0 [lindex $times $start]
    set v0 [lindex $values $start]
    set found {}
    foreach t1 [lrange $times $start+1 end] v1 [lrange $values $start+1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 >= $level && $v1 < $level}]
        }
        if {$hit} {
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t > $before} {
                break
            }
            if {$t > $after} {
                lappend found $t
                if {[llength $found] == $limit} {
                    break
                }
            }
        }
        if {$t1 > $before} {
            break
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::cross {wave name level direction {after -Inf}} {
    set found [Scan $wave $name $level $direction $after Inf 1]
    if {[llength $found] == 0} {
        error "$name: no $direction through $level after $after s"
    }
    return [lindex $found 0]
}

# Every crossing later than from and not later than to.
proc measure::crossings {wave name level direction {from -Inf} {to Inf}} {
    return [Scan $wave $name $level $direction $from $to -1]
}

# ----------------------------------------------------------------------------
# Values and averages
# ----------------------------------------------------------------------------

proc measure::Interpolate {times values time} {
    set i [lsearch -bisect -real $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::CheckSpan {wave from to} {
    set times [dict get $wave time]
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$from < $first || $to > $last} {
        error "[dict get $wave file]: span $from to $to s is outside the data ($first to $last s)"
    }
}

proc measure::value_at {wave name time} {
    CheckSpan $wave $time $time
    return [Interpolate [dict get $wave time] [column $wave $name] $time]
}

# Trapezoidal integral of one column from from to to.
proc measure::Integral {times values from to} {
    set i [lsearch -bisect -real $times $from]
    set j [lsearch -bisect -real $times $to]
    set start [Interpolate $times $values $from]
    set end   [Interpolate $times $values $to]
    if {$i == $j} {
        return [expr {($start + $end) / 2.0 * ($to - $from)}]
    }
    set sum [expr {($start + [lindex $values $i+1]) / 2.0 * ([lindex $times $i+1] - $from)}]
    set t0 [lindex $times $i+1]
    set v0 [lindex $values $i+1]
    foreach t1 [lrange $times $i+2 $j] v1 [lrange $values $i+2 $j] {
        set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$sum + ($v0 + $end) / 2.0 * ($to - $t0)}]
}

# Mean of a column, or of a combination given as coefficient and column
# pairs (for example {-1 ivdd -1 ivddio}).
proc measure::average {wave combination from to} {
    if {[llength $combination] == 1} {
        set combination [list 1 $combination]
    }
    if {[llength $combination] % 2} {
        error "combination '$combination' is not coefficient and column pairs"
    }
    if {!($to > $from)} {
        error "average from $from to $to s is an empty span"
    }
    CheckSpan $wave $from $to
    set times [dict get $wave time]
    set sum 0.0
    foreach {coefficient name} $combination {
        if {![is_number $coefficient]} {
            error "coefficient '$coefficient' is not a number"
        }
        set part [Integral $times [column $wave $name] $from $to]
        set sum [expr {$sum + $coefficient * $part}]
    }
    return [expr {$sum / ($to - $from)}]
}

# ----------------------------------------------------------------------------
# Overlap of conditions
# ----------------------------------------------------------------------------

# Part of one segment where u stays above level, as a start and end time.
# An empty part comes back with its end not after its start.
proc measure::Above {u0 u1 level t0 t1} {
    if {$u0 > $level && $u1 > $level} {
        return [list $t0 $t1]
    }
    if {$u0 <= $level && $u1 <= $level} {
        return [list $t0 $t0]
    }
    set tx [expr {$t0 + ($level - $u0) / ($u1 - $u0) * ($t1 - $t0)}]
    if {$u0 > $level} {
        return [list $t0 $tx]
    }
    return [list $tx $t1]
}

proc measure::Condition {wave condition} {
    if {[llength $condition] != 3} {
        error "condition '$condition' is not 'column above|below level'"
    }
    lassign $condition name sense level
    switch -- $sense {
        above   { set sign  1.0 }
        below   { set sign -1.0 }
        default { error "condition '$condition' is not 'column above|below level'" }
    }
    if {![is_number $level]} {
        error "condition '$condition' has no numeric level"
    }
    set values [lmap value [column $wave $name] {expr {$sign * $value}}]
    return [list $values [expr {$sign * $level}]]
}

# Intervals in which every condition holds, each 'column above level' or
# 'column below level', as a list of start and end pairs. A level below is
# handled as the negated column above the negated level. Intervals that meet
# at a sample are joined.
proc measure::intervals {wave args} {
    if {[llength $args] < 2} {
        error "intervals need at least two conditions"
    }
    set columns {}
    set levels {}
    foreach condition $args {
        lassign [Condition $wave $condition] values level
        lappend columns $values
        lappend levels $level
    }
    set times [dict get $wave time]
    set result {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set start $t0
        set end   $t1
        foreach values $columns level $levels {
            lassign [Above [lindex $values [expr {$i - 1}]] [lindex $values $i] $level $t0 $t1] from to
            set start [expr {max($start, $from)}]
            set end   [expr {min($end, $to)}]
        }
        if {$end <= $start} {
            continue
        }
        if {[llength $result] && [lindex $result end 1] == $start} {
            lset result end 1 $end
        } else {
            lappend result [list $start $end]
        }
    }
    return $result
}

# Total time in which every condition holds.
proc measure::overlap {wave args} {
    set total 0.0
    foreach interval [intervals $wave {*}$args] {
        lassign $interval start end
        set total [expr {$total + ($end - $start)}]
    }
    return $total
}

# Longest single interval in which every condition holds.
proc measure::longest {wave args} {
    set best 0.0
    foreach interval [intervals $wave {*}$args] {
        lassign $interval start end
        set best [expr {max($best, $end - $start)}]
    }
    return $best
}

# Gaps in which conduction passes from one device to the other: for every
# interval of either list, the time from its end to the start of the next
# interval of the other list, where no interval of its own list starts
# first. Intervals are start and end pairs in time order.
proc measure::handovers {first second} {
    set events {}
    foreach intervals [list $first $second] owner {0 1} {
        foreach interval $intervals {
            if {[llength $interval] != 2 || ![is_number [lindex $interval 0]]
                    || ![is_number [lindex $interval 1]]} {
                error "interval '$interval' is not a start and end pair"
            }
            lappend events [list {*}$interval $owner]
        }
    }
    set events [lsort -real -index 0 $events]
    set gaps {}
    for {set i 1} {$i < [llength $events]} {incr i} {
        lassign [lindex $events [expr {$i - 1}]] - end owner
        lassign [lindex $events $i] start - next
        if {$next != $owner} {
            lappend gaps [expr {$start - $end}]
        }
    }
    return $gaps
}

# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

# Highest (max) or lowest (min) value of a column from from to to.
proc measure::extreme {wave name sense from to} {
    if {$sense ni {max min}} {
        error "sense '$sense' is not max or min"
    }
    if {!($to > $from)} {
        error "extreme from $from to $to s is an empty span"
    }
    CheckSpan $wave $from $to
    set times  [dict get $wave time]
    set values [column $wave $name]
    set best [Interpolate $times $values $from]
    set last [Interpolate $times $values $to]
    set best [expr {$sense eq "max" ? max($best, $last) : min($best, $last)}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set best [expr {$sense eq "max" ? max($best, $value) : min($best, $value)}]
        }
    }
    return $best
}

# Width of the first high (or low) pulse through level from from to to. A
# pulse that never reaches the level has width 0. One that leaves its base
# and does not return within the span fails.
proc measure::pulse_width {wave name level polarity from to} {
    switch -- $polarity {
        high    { lassign {rise fall} lead trail }
        low     { lassign {fall rise} lead trail }
        default { error "polarity '$polarity' is not high or low" }
    }
    CheckSpan $wave $from $to
    set start [lindex [crossings $wave $name $level $lead $from $to] 0]
    if {$start eq ""} {
        return 0.0
    }
    set end [lindex [crossings $wave $name $level $trail $start $to] 0]
    if {$end eq ""} {
        error "$name: $polarity pulse from [format %.4g $start] s does not return through $level by $to s"
    }
    return [expr {$end - $start}]
}

# Input width at which a rising response first reaches level, interpolated
# between the two widths of the sweep that bracket it. Widths must ascend.
proc measure::threshold {widths responses level} {
    if {[llength $widths] != [llength $responses] || [llength $widths] < 2} {
        error "threshold needs two or more width and response pairs, got [llength $widths] and [llength $responses]"
    }
    foreach value [concat $widths $responses [list $level]] {
        if {![is_number $value]} {
            error "threshold: '$value' is not a number"
        }
    }
    if {[lindex $responses 0] >= $level} {
        error "threshold: the shortest width [lindex $widths 0] already reaches $level"
    }
    foreach w0 [lrange $widths 0 end-1] w1 [lrange $widths 1 end] \
            r0 [lrange $responses 0 end-1] r1 [lrange $responses 1 end] {
        if {!($w1 > $w0)} {
            error "threshold: widths do not ascend at $w1"
        }
        if {$r0 < $level && $r1 >= $level} {
            return [expr {$w0 + ($level - $r0) / ($r1 - $r0) * ($w1 - $w0)}]
        }
    }
    error "threshold: no width up to [lindex $widths end] reaches $level"
}

# Least-squares line through points, returned as its value at x = 0 and the
# x at which it falls to zero. A line that does not start positive and fall
# returns {0 0}.
proc measure::ramp_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "ramp_fit: [llength $xs] x values and [llength $ys] y values"
    }
    foreach value [concat $xs $ys] {
        if {![is_number $value]} {
            error "ramp_fit: '$value' is not a number"
        }
    }
    set count [llength $xs]
    if {$count < 2} {
        return {0 0}
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        return {0 0}
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set start [expr {($sy - $slope * $sx) / $count}]
    if {$start <= 0 || $slope >= 0} {
        return {0 0}
    }
    return [list $start [expr {-$start / $slope}]]
}

# The value of larger magnitude, keeping its sign. A tie returns the first.
proc measure::worst {first second} {
    foreach value [list $first $second] {
        if {![is_number $value]} {
            error "worst: '$value' is not a number"
        }
    }
    return [expr {abs($second) > abs($first) ? $second : $first}]
}
