#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  bench figures from ngspice waveforms
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    variable benches {delay glitch dcd func ring startup brownout_ramp brownout_loss static power
        vdd_trip vdd_ramp vdd_held oe_timing oe_off oe_skew brownout_fast}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc post::integer {params name} {
    set value [measure::param $params $name]
    if {[string is entier -strict $value]} {
        return $value
    }
    if {$value != floor($value)} {
        error "[dict get $params file]: parameter '$name' is $value, not an integer"
    }
    return [expr {entier($value)}]
}

# Counter code from twelve bit columns named prefix0 to prefix11.
proc post::Code {wave prefix mid time} {
    set code 0
    for {set k 0} {$k < 12} {incr k} {
        if {[measure::value_at $wave $prefix$k $time] > $mid} {
            incr code [expr {1 << $k}]
        }
    }
    return $code
}

proc post::rails {params} {
    return [list [measure::param $params vdd] [measure::param $params vddio]]
}

# Pin crossing of vddio/2 after the input edge, and the edge time from the
# last crossing of the first level before it to the next of the last level.
proc post::PinEdge {wave direction after half first last} {
    set middle [measure::cross $wave pad $half $direction $after]
    set start  [lindex [measure::crossings $wave pad $first $direction $after $middle] end]
    if {$start eq ""} {
        error "pad: no $direction through $first between the input and pin $direction"
    }
    set end [measure::cross $wave pad $last $direction $middle]
    return [list $middle [expr {$end - $start}]]
}

# Time an assist conducts against its own pull-down. A pmos counts as on
# below 80 % of vddio, as in the dead time, and an assist needs its cut
# device and its own device on together.
proc post::AssistOverlap {wave mid on} {
    set seconds [expr {
        [measure::overlap $wave [list dp above $mid] [list hold_a below $on] [list sb below $on]]
        + [measure::overlap $wave [list dn above $mid] [list hold_b below $on] [list sa below $on]]
    }]
    return [expr {$seconds * 1e12}]
}

# ----------------------------------------------------------------------------
# Delay, edges, dead time and assist overlap
# ----------------------------------------------------------------------------

proc post::delay {wave params} {
    lassign [rails $params] vdd vddio
    set mid  [expr {$vdd / 2.0}]
    set half [expr {$vddio / 2.0}]
    set low  [expr {0.2 * $vddio}]
    set high [expr {0.8 * $vddio}]

    # pin rising
    set inRise [measure::cross $wave a $mid rise]
    lassign [PinEdge $wave rise $inRise $half $low $high] padRise tRise
    set ngOff [measure::cross $wave ng $low  fall $inRise]
    set pgOn  [measure::cross $wave pg $high fall $inRise]
    set deadRise [expr {$pgOn - $ngOff}]

    # pin falling
    set inFall [measure::cross $wave a $mid fall $inRise]
    lassign [PinEdge $wave fall $inFall $half $high $low] padFall tFall
    set pgOff [measure::cross $wave pg $high rise $inFall]
    set ngOn  [measure::cross $wave ng $low  rise $inFall]
    set deadFall [expr {$ngOn - $pgOff}]

    set overlap [AssistOverlap $wave $mid $high]

    return [list \
        tpd_rise       [expr {($padRise - $inRise) * 1e9}] \
        tpd_fall       [expr {($padFall - $inFall) * 1e9}] \
        t_rise         [expr {$tRise * 1e9}] \
        t_fall         [expr {$tFall * 1e9}] \
        dead_rise      [expr {$deadRise * 1e12}] \
        dead_fall      [expr {$deadFall * 1e12}] \
        assist_overlap $overlap]
}

# ----------------------------------------------------------------------------
# Short input pulses
# ----------------------------------------------------------------------------

# Input pulses as start, end and base level. Two input crossings less than
# 3 ns apart make a pulse, and its base is the level before the first.
proc post::Pulses {wave mid} {
    set edges {}
    foreach time [measure::crossings $wave a $mid rise] {
        lappend edges [list $time 0]
    }
    foreach time [measure::crossings $wave a $mid fall] {
        lappend edges [list $time 1]
    }
    set edges [lsort -real -index 0 $edges]
    set pulses {}
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        lassign [lindex $edges $i] start base
        set end [lindex $edges [expr {$i + 1}] 0]
        if {$end - $start < 3e-9} {
            lappend pulses [list $start $end $base]
            incr i
        }
    }
    return $pulses
}

# Time from the end of a pulse until both supplies stay under the current
# limit, searched up to 0.5 ns before the next input edge, where the input
# buffer starts to draw.
proc post::Settle {wave from to limit} {
    set last $from
    foreach time [dict get $wave time] vdd [measure::column $wave ivdd] vddio [measure::column $wave ivddio] {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {abs($vdd) >= $limit || abs($vddio) >= $limit} {
            set last $time
        }
    }
    return [expr {$last - $from}]
}

proc post::glitch {wave params} {
    lassign [rails $params] vdd vddio
    set mid  [expr {$vdd / 2.0}]
    set low  [expr {0.2 * $vddio}]
    set high [expr {0.8 * $vddio}]
    set want [integer $params pulses]

    set pulses [Pulses $wave $mid]
    if {[llength $pulses] != $want} {
        error "a: [llength $pulses] pulses found, the bench drives $want"
    }

    # pin at its base level 5 ns after each pulse
    set errors 0
    set settle 0.0
    set stop [lindex [dict get $wave time] end]
    foreach pulse $pulses next [lrange $pulses 1 end] {
        lassign $pulse start end base
        set pin [measure::value_at $wave pad [expr {$end + 5e-9}]]
        if {$base ? !($pin > $high) : !($pin < $low)} {
            incr errors
        }
        set to [expr {$next eq "" ? $stop : [lindex $next 0]}]
        set crossings [measure::crossings $wave a $mid [expr {$base ? "fall" : "rise"}] $end $to]
        if {[llength $crossings]} {
            set to [lindex $crossings 0]
        }
        set to [expr {min($to - 0.5e-9, $stop)}]
        set settle [expr {max($settle, [Settle $wave $end $to 10e-6])}]
    }

    # both output devices off
    set undriven [measure::longest $wave [list pg above $high] [list ng below $low]]

    return [list \
        errors         $errors \
        undriven_ps    [expr {$undriven * 1e12}] \
        settle_ns      [expr {$settle * 1e9}] \
        assist_overlap [AssistOverlap $wave $mid $high]]
}

# ----------------------------------------------------------------------------
# Duty-cycle distortion
# ----------------------------------------------------------------------------

proc post::dcd {wave params} {
    set vddio [measure::param $params vddio]
    set half [expr {$vddio / 2.0}]
    set bit  [expr {[measure::param $params bit_ns] * 1e-9}]

    # Pairs start at the first pin rise from 3.5 bits on, so the rise that
    # opens bit 4 is kept even when it comes a little early.
    set first [measure::cross $wave pad $half rise 0]
    set after [expr {$first + 3.5 * $bit}]

    set rises [measure::crossings $wave pad $half rise $after]
    set falls [measure::crossings $wave pad $half fall $after]
    set pairs [expr {max([llength $rises] - 1, 0)}]
    if {$pairs < 2} {
        error "pad: $pairs complete high and low pairs after the first four bits, need 2"
    }
    set worst 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lindex $falls [lsearch -bisect -real $falls $rise]+1]
        if {$fall eq "" || $fall > $next} {
            error "pad: no fall between the rises at $rise and $next s"
        }
        set value [expr {(($fall - $rise) - ($next - $fall)) / (2.0 * $bit) * 100.0}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [list dcd_pct $worst]
}

# ----------------------------------------------------------------------------
# Ring period and ret_stage delays
# ----------------------------------------------------------------------------

# Mean period of the ring from the first to the last ret rise.
proc post::Period {rises} {
    return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

proc post::Mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Mean ret_stage delays in the ring, from a pin crossing of vddio/2 to the
# ret crossing of vdd/2 nearest to it. ret can cross before a slow pin edge
# reaches its midpoint, so a delay can be negative. Every pin edge but the
# first and last must own exactly one ret edge of the opposite direction,
# lying closer to it than to either neighbouring pin edge.
proc post::RetDelays {wave mid half from to} {
    set pins {}
    foreach direction {rise fall} {
        foreach time [measure::crossings $wave pad $half $direction $from $to] {
            lappend pins [list $time $direction]
        }
    }
    set pins [lsort -real -index 0 $pins]
    set rets {}
    foreach direction {rise fall} {
        foreach time [measure::crossings $wave ret $mid $direction $from $to] {
            lappend rets [list $time $direction]
        }
    }
    set rets [lsort -real -index 0 $rets]

    set delays {rise {} fall {}}
    for {set i 1} {$i < [llength $pins] - 1} {incr i} {
        lassign [lindex $pins $i] time direction
        set low  [expr {($time + [lindex $pins $i-1 0]) / 2.0}]
        set high [expr {($time + [lindex $pins $i+1 0]) / 2.0}]
        set owned {}
        foreach ret $rets {
            if {[lindex $ret 0] >= $low && [lindex $ret 0] < $high} {
                lappend owned $ret
            }
        }
        set at [format %.4f [expr {$time * 1e9}]]
        if {[llength $owned] != 1} {
            error "ret: [llength $owned] edges near the pin $direction at $at ns, expected 1"
        }
        lassign [lindex $owned 0] retTime retDirection
        if {$retDirection eq $direction} {
            error "ret: a $retDirection near the pin $direction at $at ns, expected the opposite"
        }
        dict lappend delays $retDirection [expr {$retTime - $time}]
    }
    set rises [dict get $delays rise]
    set falls [dict get $delays fall]
    if {[llength $rises] < 2 || [llength $falls] < 2} {
        error "ret: [llength $rises] rising and [llength $falls] falling delays between $from and $to s, need 2 of each"
    }
    return [list [Mean $rises] [Mean $falls]]
}

# ret_stage delays in ns and their share of the period in percent
proc post::RetShare {wave mid half from to period} {
    lassign [RetDelays $wave $mid $half $from $to] rise fall
    return [list \
        ret_rise_ns   [expr {$rise * 1e9}] \
        ret_fall_ns   [expr {$fall * 1e9}] \
        ret_share_pct [expr {($rise + $fall) / $period * 100.0}]]
}

# The ring alone. The code is derived from the period for the counter's
# window, as the count of whole periods of the divided ring clock.
proc post::ring {wave params} {
    lassign [rails $params] vdd vddio
    set mid    [expr {$vdd / 2.0}]
    set half   [expr {$vddio / 2.0}]
    set from   [expr {[measure::param $params ring_from_ns] * 1e-9}]
    set to     [expr {[measure::param $params ring_to_ns] * 1e-9}]
    set window [measure::param $params window_ns]

    set rises [measure::crossings $wave ret $mid rise $from $to]
    if {[llength $rises] < 3} {
        error "ret: [llength $rises] rises between $from and $to s, need 3"
    }
    set period [Period $rises]
    set code [expr {entier(floor($window / (2.0 * $period * 1e9)))}]
    return [list \
        t_ret [expr {$period * 1e9}] \
        {*}[RetShare $wave $mid $half $from $to $period] \
        code  $code]
}

# ----------------------------------------------------------------------------
# Pattern and ring test
# ----------------------------------------------------------------------------

proc post::func {wave params} {
    lassign [rails $params] vdd vddio
    set mid     [expr {$vdd / 2.0}]
    set bit     [expr {[measure::param $params bit_ns] * 1e-9}]
    set t0      [expr {[measure::param $params t0_ns] * 1e-9}]
    set nbits   [integer $params nbits]
    set pattern [integer $params pattern]
    set from    [expr {[measure::param $params ring_from_ns] * 1e-9}]
    set to      [expr {[measure::param $params ring_to_ns] * 1e-9}]
    set window  [measure::param $params window_ns]
    set read    [expr {[measure::param $params read_ns] * 1e-9}]
    set still   [expr {[measure::param $params still_from_ns] * 1e-9}]
    set moving  [expr {[measure::param $params still_to_ns] * 1e-9}]
    if {$nbits < 1 || $pattern < 0} {
        error "[dict get $params file]: nbits must be positive and pattern unsigned"
    }

    # pattern on input and pin
    set errors 0
    for {set k 0} {$k < $nbits} {incr k} {
        set want [expr {($pattern >> $k) & 1}]
        set in  [measure::value_at $wave a   [expr {$t0 + ($k + 0.5) * $bit}]]
        set pin [measure::value_at $wave pad [expr {$t0 + ($k + 0.9) * $bit}]]
        if {$want ? !($in > $mid) : !($in < $mid)} {
            incr errors
        }
        if {$want ? !($pin > 0.8 * $vddio) : !($pin < 0.2 * $vddio)} {
            incr errors
        }
    }

    # ring closed on a released pin
    incr errors [Moves $wave ret $mid $still $moving]

    # counter code
    set code [Code $wave code $mid $read]

    # ring period
    set rises [measure::crossings $wave ret $mid rise $from $to]
    set count [llength $rises]
    set figures {}
    if {$count >= 2} {
        set period [Period $rises]
        lappend figures t_ret [expr {$period * 1e9}]
    }
    if {$count < 3} {
        incr errors
    } else {
        lappend figures {*}[RetShare $wave $mid [expr {$vddio / 2.0}] $from $to $period]
        if {abs($code - $window / (2.0 * $period * 1e9)) > 1.0} {
            incr errors
        }
    }

    # done flag
    if {!([measure::value_at $wave done $read] > $mid)} {
        incr errors
    }

    return [list errors $errors {*}$figures code $code]
}

# ----------------------------------------------------------------------------
# Pin state after power-up
# ----------------------------------------------------------------------------

# A pin is released while its vdd is below the detector's release, which the
# deck writes as below{k} (vdd_low less vddio/2, above 0 while released), and
# from released_{k}_from_ns to released_{k}_to_ns (vdd known to be 0, or oe
# low). The detector's spans start 2 ns late, the disable time's limit, since
# the output gates follow vdd_low through the enable path. There, an output
# device must stay off (pgdrop{k}, vddio less pg, at most
# 0.3 V, and ng{k} at most 0.3 V), and the pin must stay within 0.8 V of its
# reference node, which carries the same pull, load and diodes and no IP
# (dist{k}). Returns the errors, the largest distance and the released spans.
proc post::Released {wave params k} {
    set spans [lmap span [measure::intervals $wave [list below$k above 0] [list below$k above 0]] {
        list [expr {[lindex $span 0] + 2e-9}] [lindex $span 1]
    }]
    set first [lindex [dict get $wave time] 0]
    set end   [lindex [dict get $wave time] end]
    if {[dict exists $params values released_${k}_from_ns]} {
        set from [measure::param $params released_${k}_from_ns]
        set to   [measure::param $params released_${k}_to_ns]
        if {!($to > $from)} {
            error "[dict get $params file]: pin $k is released from $from to $to ns, not a span"
        }
        lappend spans [list [expr {max($from * 1e-9, $first)}] [expr {min($to * 1e-9, $end)}]]
    }
    set errors 0
    set distance 0.0
    set devices 0
    foreach span $spans {
        lassign $span from to
        if {!($to > $from)} continue
        set distance [expr {max($distance, [measure::extreme $wave dist$k max $from $to])}]
        if {[measure::extreme $wave pgdrop$k max $from $to] > 0.3
                || [measure::extreme $wave ng$k max $from $to] > 0.3} {
            set devices 1
        }
    }
    if {$distance > 0.8} {
        incr errors
    }
    return [list [expr {$errors + $devices}] $distance $spans]
}

# Each pin is judged as released (above), and at its time at_{k}_ns, once
# vdd is up with oe high, it must sit at its input level expect_{k}. With
# moves_{k} set, the pin may cross vddio/2 at most once, toward its input,
# from the last release of its vdd to that time. Where the data hold the
# pin's reference node ref{k}, crossings that the reference makes in the
# same span are its pull's and are taken off both counts, since a pull into
# 2 pF may still be charging the pin at the release.
proc post::startup {wave params} {
    set vddio [measure::param $params vddio]
    set count [integer $params n]
    if {$count < 1} {
        error "[dict get $params file]: n is $count, need at least 1"
    }
    set errors 0
    set distance 0.0
    set judged 0
    for {set k 1} {$k <= $count} {incr k} {
        lassign [Released $wave $params $k] wrong far spans
        incr errors $wrong
        set distance [expr {max($distance, $far)}]
        incr judged [llength $spans]

        if {![dict exists $params values expect_$k]} {
            continue
        }
        set want [integer $params expect_$k]
        if {$want ni {0 1}} {
            error "[dict get $params file]: expect_$k is $want, not 0 or 1"
        }
        set time  [expr {[measure::param $params at_${k}_ns] * 1e-9}]
        set value [measure::value_at $wave pad$k $time]
        if {$want ? !($value > 0.9 * $vddio) : !($value < 0.1 * $vddio)} {
            incr errors
        }
        if {[dict exists $params values moves_$k] && [integer $params moves_$k]} {
            set release [lindex [measure::crossings $wave below$k 0 fall 0 $time] end]
            if {$release eq ""} {
                error "pin $k: no release of vdd before [format %.0f [expr {$time * 1e9}]] ns"
            }
            set mid [expr {$vddio / 2.0}]
            set sense  [expr {$want ? "rise" : "fall"}]
            set moves  [Moves $wave pad$k $mid $release $time]
            set toward [llength [measure::crossings $wave pad$k $mid $sense $release $time]]
            if {[dict exists $wave columns ref$k]} {
                incr moves  -[Moves $wave ref$k $mid $release $time]
                incr toward -[llength [measure::crossings $wave ref$k $mid $sense $release $time]]
            }
            if {$moves > 1 || $moves != $toward} {
                incr errors
            }
        }
    }
    if {$judged == 0} {
        error "[dict get $params file]: no pin was ever released"
    }
    return [list errors $errors pin_ref_max $distance]
}

# vdd losses with both pins pulled up. From from_ns on, pin 1 (input high)
# must never cross vddio/2 nor turn its NMOS on (ng1 at most 0.3 V), and
# pin 2 (input low) must never turn its PMOS on (pgdrop2 at most 0.3 V).
# In the long loss, from lost_ns to back_ns, the detector must fire and pin
# 2's NMOS must be off from 2 ns after it fired until vdd is back. detect_ns
# is the time from lost_ns to vdd_low crossing vddio/2.
proc post::brownout_fast {wave params} {
    set vddio [measure::param $params vddio]
    set mid   [expr {$vddio / 2.0}]
    set from  [expr {[measure::param $params from_ns] * 1e-9}]
    set lost  [expr {[measure::param $params lost_ns] * 1e-9}]
    set back  [expr {[measure::param $params back_ns] * 1e-9}]
    set to    [lindex [dict get $wave time] end]
    set wrong [expr {max([measure::extreme $wave ng1 max $from $to],
                         [measure::extreme $wave pgdrop2 max $from $to])}]
    set errors [expr {($wrong > 0.3) + [Moves $wave pad1 $mid $from $to]}]
    set fired [measure::cross $wave vdd_low $mid rise $lost]
    if {$fired > $back} {
        error "vdd_low rose [format %.0f [expr {($fired - $lost) * 1e9}]] ns into the long loss, after vdd was back"
    }
    if {[measure::extreme $wave ng2 max [expr {$fired + 2e-9}] $back] > 0.3} {
        incr errors
    }
    return [list errors $errors wrong_gate_max $wrong detect_ns [expr {($fired - $lost) * 1e9}]]
}

# ----------------------------------------------------------------------------
# Counter on cells against the counter in Icarus
# ----------------------------------------------------------------------------

# The two counters run in separate decks, so each has its own waveform.
proc post::counter {cells reference vdd read_ns} {
    set mid  [expr {$vdd / 2.0}]
    set read [expr {$read_ns * 1e-9}]
    set code_cells [Code $cells c $mid $read]
    set code_cosim [Code $reference k $mid $read]
    set errors 0
    foreach {wave column} [list $cells cdone $reference kdone] {
        if {!([measure::value_at $wave $column $read] > $mid)} {
            incr errors
        }
    }
    return [list \
        code_cells $code_cells \
        code_cosim $code_cosim \
        code_diff  [expr {abs($code_cells - $code_cosim)}] \
        errors     $errors]
}

# The brown-out bench has the start-up bench's form.
proc post::brownout_ramp {wave params} {
    return [startup $wave $params]
}

proc post::brownout_loss {wave params} {
    return [startup $wave $params]
}

# ----------------------------------------------------------------------------
# Supply current and power
# ----------------------------------------------------------------------------

# Both pins must be driven to their input levels through the span, so a pin
# that is not yet enabled after power-up is never read.
proc post::static {wave params} {
    lassign [rails $params] vdd vddio
    set from [expr {[measure::param $params from_ns] * 1e-9}]
    set to   [expr {[measure::param $params to_ns] * 1e-9}]
    set low  [measure::average $wave {-1 ivdd_low  -1 ivddio_low}  $from $to]
    set high [measure::average $wave {-1 ivdd_high -1 ivddio_high} $from $to]
    if {[measure::extreme $wave pad_low max $from $to] > 0.1 * $vddio} {
        error "pad_low: above 10 % of vddio from $from to $to s"
    }
    if {[measure::extreme $wave pad_high min $from $to] < 0.9 * $vddio} {
        error "pad_high: below 90 % of vddio from $from to $to s"
    }
    return [list iq_low [expr {$low * 1e6}] iq_high [expr {$high * 1e6}]]
}

# The pin must make a whole rise and fall in each period of the span, so a
# pin that is not yet enabled after power-up is never averaged.
proc post::power {wave params} {
    lassign [rails $params] vdd vddio
    set from [expr {[measure::param $params from_ns] * 1e-9}]
    set to   [expr {[measure::param $params to_ns] * 1e-9}]
    set mean [measure::average $wave [list [expr {-$vdd}] ivdd [expr {-$vddio}] ivddio] $from $to]
    set periods [integer $params periods]
    set half [expr {$vddio / 2.0}]
    foreach sense {rise fall} {
        set count [llength [measure::crossings $wave pad $half $sense $from $to]]
        if {$count < $periods} {
            error "pad: $count ${sense}s through vddio/2 from $from to $to s, need $periods"
        }
    }
    return [list power_mw [expr {$mean * 1e3}]]
}

# ----------------------------------------------------------------------------
# vdd detector
# ----------------------------------------------------------------------------

# Crossings of level either way later than from and not later than to
proc post::Moves {wave name level from to} {
    return [expr {[llength [measure::crossings $wave $name $level rise $from $to]]
        + [llength [measure::crossings $wave $name $level fall $from $to]]}]
}

# Trip levels are the vdd at which vdd_low first crosses vddio/2 once vddio is
# up, falling on the way up to the top of the ramp and rising on the way down.
# Crossings beyond one each way are counted. At the release vdd_low_b must
# follow at once, in_buf's outputs must sit at a rail, and in_buf's own
# hold falls through half of vdd only after it.
proc post::vdd_trip {wave params} {
    lassign [rails $params] vdd vddio
    set mid  [expr {$vddio / 2.0}]
    set from [expr {[measure::param $params from_ns] * 1e-9}]
    set top  [expr {[measure::param $params top_ns] * 1e-9}]
    set releases [measure::crossings $wave vdd_low $mid fall $from $top]
    set returns  [measure::crossings $wave vdd_low $mid rise $top Inf]
    if {[llength $releases] == 0 || [llength $returns] == 0} {
        error "vdd_low: [llength $releases] falls up the ramp and [llength $returns] rises down it, need one of each"
    }
    set moves [Moves $wave vdd_low $mid $from Inf]
    set release [lindex $releases 0]
    set rise [measure::value_at $wave vdd $release]
    set fall [measure::value_at $wave vdd [lindex $returns 0]]

    set follow [measure::cross $wave vdd_low_b $mid rise [expr {$release - 1e-6}]]
    set level_error 0.0
    foreach name {dn dp} {
        set value [measure::value_at $wave $name $release]
        set off [expr {min(abs($value), abs($rise - $value))}]
        set level_error [expr {max($level_error, 100.0 * $off / $rise)}]
    }
    set ok [measure::cross $wave hold [expr {$rise / 2.0}] fall [expr {$release - 1e-6}]]
    return [list \
        trip_rise        $rise \
        trip_fall        $fall \
        hysteresis_mv    [expr {1000.0 * ($rise - $fall)}] \
        extra_crossings  [expr {$moves - 2}] \
        release_skew_ns  [expr {1e9 * abs($follow - $release)}] \
        inbuf_error_pct  $level_error \
        inbuf_release_ns [expr {1e9 * ($ok - $release)}]]
}

# Crossings of vddio/2 expected on each ramp up and down, for pin 1 (input
# high) and pin 2 (input low). While vdd is absent sa is held high, sb low and
# sb's cut gate hold_b high through the NOR. At the release hold_b returns to
# the low of a low pin before pin 1's shifter flips, so it crosses twice on
# pin 1's ramp up and not at all on its ramp down.
namespace eval post {
    variable ramp_crossings {
        1 {sa {1 1} sb {1 1} hold_a {1 1} hold_b {2 0}}
        2 {sa {0 0} sb {0 0} hold_a {0 0} hold_b {1 1}}
    }
}

# Each pin's pull agrees with its input, so a pin must never cross vddio/2:
# pin 1 stays high and pin 2 low, driven while vdd is up and released while
# it is down. Pin errors are also a state other than the input's at the end
# of each ramp up, and the released-pin errors.
proc post::vdd_ramp {wave params} {
    variable ramp_crossings
    lassign [rails $params] vdd vddio
    set mid   [expr {$vddio / 2.0}]
    set ramps [integer $params ramps]
    if {$ramps < 1} {
        error "[dict get $params file]: ramps is $ramps, need at least 1"
    }
    set extra 0
    set errors 0
    set distance 0.0
    for {set r 1} {$r <= $ramps} {incr r} {
        set start [expr {[measure::param $params start_${r}_ns] * 1e-9}]
        set up    [expr {[measure::param $params up_${r}_ns] * 1e-9}]
        set down  [expr {[measure::param $params down_${r}_ns] * 1e-9}]
        if {!($start < $up && $up < $down)} {
            error "[dict get $params file]: ramp $r times do not ascend"
        }
        dict for {k nodes} $ramp_crossings {
            dict for {node expected} $nodes {
                foreach {from to} [list $start $up $up $down] want $expected {
                    set found [Moves $wave $node$k $mid $from $to]
                    incr extra [expr {max(0, $found - $want)}]
                }
            }
            set value [measure::value_at $wave pad$k $up]
            if {$k == 1 ? !($value > 0.9 * $vddio) : !($value < 0.1 * $vddio)} {
                incr errors
            }
            incr errors [Moves $wave pad$k $mid $start $down]
        }
    }
    foreach k [dict keys $ramp_crossings] {
        lassign [Released $wave $params $k] wrong far spans
        if {[llength $spans] == 0} {
            error "pin $k: never released"
        }
        incr errors $wrong
        set distance [expr {max($distance, $far)}]
    }
    return [list extra_crossings $extra errors $errors pin_ref_max $distance]
}

# Largest distance between two columns from from to to, over the samples
# inside the span and the interpolated values at its ends.
proc post::Apart {wave first second from to} {
    measure::CheckSpan $wave $from $to
    set distance [expr {abs([measure::value_at $wave $first $from] - [measure::value_at $wave $second $from])}]
    set distance [expr {max($distance, abs([measure::value_at $wave $first $to] - [measure::value_at $wave $second $to]))}]
    foreach time [dict get $wave time] one [measure::column $wave $first] other [measure::column $wave $second] {
        if {$time > $from && $time < $to} {
            set distance [expr {max($distance, abs($one - $other))}]
        }
    }
    return $distance
}

# Levels of one part of the held bench as dicts of their span (start, end),
# their vdd at the end and the mean vddio current of pins 1 and 2 in uA over
# the settled part at the end. Times come in ns and are divided once, so an
# end lands on the time ngspice printed for it.
proc post::HeldPart {wave params first step count settled} {
    if {$count < 1 || !($step > 0) || !($settled > 0) || !($settled < $step)} {
        error "[dict get $params file]: need levels above 0 and a settled span inside each level"
    }
    set levels {}
    for {set j 0} {$j < $count} {incr j} {
        set end   [expr {($first + ($j + 1) * $step) / 1e9}]
        set start [expr {($first + $j * $step) / 1e9}]
        set calm  [expr {($first + ($j + 1) * $step - $settled) / 1e9}]
        set level [dict create start $start end $end calm $calm \
            vdd [measure::value_at $wave vdd $end]]
        foreach k {1 2} {
            dict set level current$k [expr {-1e6 * [measure::average $wave ivddio$k $calm $end]}]
        }
        lappend levels $level
    }
    return $levels
}

# Levels of the held bench's 50 mV staircase, up and then down. The
# datasheet's plot reads the same levels.
proc post::held_levels {wave params} {
    return [HeldPart $wave $params \
        [measure::param $params start_ns] [measure::param $params step_ns] \
        [integer $params steps] [measure::param $params settled_ns]]
}

# Levels of the held bench beside the detector's trips, each placed by the
# trip it names (1 rising, 2 falling, 0 none) and its offset in mV. A level
# whose vdd is not where its trip and offset put it fails, since the deck
# then did not move vtrip to the trips it measured. A level within 3 mV of
# its trip is near it.
proc post::held_tail {wave params} {
    set trips [list 0 0.0 1 [measure::param $params trip_rise] 2 [measure::param $params trip_fall]]
    set levels {}
    set k 0
    foreach level [HeldPart $wave $params \
            [measure::param $params tail_start_ns] [measure::param $params tail_step_ns] \
            [integer $params tail_steps] [measure::param $params tail_settled_ns]] {
        incr k
        set trip [integer $params tail_${k}_trip]
        if {$trip ni {0 1 2}} {
            error "[dict get $params file]: tail_${k}_trip is $trip, not 0, 1 or 2"
        }
        set offset [measure::param $params tail_${k}_offset_mv]
        set want [expr {[dict get $trips $trip] + $offset / 1000.0}]
        if {abs([dict get $level vdd] - $want) > 1e-6} {
            error "[dict get $params file]: tail level $k holds vdd at [format %.6f [dict get $level vdd]] V, not at [format %.6f $want] V"
        }
        dict set level near [expr {$trip != 0 && abs($offset) <= 3.0}]
        lappend levels $level
    }
    return $levels
}

# The settled current of each pin is its mean vddio current over the last
# part of each level. Pin 1 has its input high and a pull to vddio, pin 2
# its input low and a pull to vss, and each must stay within 0.8 V of its
# reference node, the same load without the IP, at every instant. While vdd
# is below the detector's release neither output device may be on at the end
# of a level (pg more than 0.3 V under vddio or ng more than 0.3 V over vss).
# The release follows the trips of the deck: it comes at a level above the
# rising trip and goes at one below the falling trip. Levels within 5 mV of
# a trip are left out of that check, because the detector takes longer to
# decide the closer vdd stands to a trip.
proc post::vdd_held {wave params} {
    set vddio [measure::param $params vddio]
    set rise  [measure::param $params trip_rise]
    set fall  [measure::param $params trip_fall]
    if {!($fall < $rise)} {
        error "[dict get $params file]: falling trip $fall V is not below rising trip $rise V"
    }
    if {!([measure::param $params trip_rise_low] <= $rise && $rise < [measure::param $params trip_rise_high])} {
        error "[dict get $params file]: no rising trip inside its fine sweep, last vdd held $rise V"
    }
    if {!([measure::param $params trip_fall_low] < $fall && $fall <= [measure::param $params trip_fall_high])} {
        error "[dict get $params file]: no falling trip inside its fine sweep, last vdd held $fall V"
    }
    set levels [concat [held_levels $wave $params] [held_tail $wave $params]]

    # current
    set worst -Inf
    set worst_vdd 0.0
    set near -Inf
    set near_vdd 0.0
    foreach level $levels {
        foreach current [list [dict get $level current1] [dict get $level current2]] {
            if {$current > $worst} {
                set worst $current
                set worst_vdd [dict get $level vdd]
            }
            if {[dict exists $level near] && [dict get $level near] && $current > $near} {
                set near $current
                set near_vdd [dict get $level vdd]
            }
        }
    }
    if {$near == -Inf} {
        error "[dict get $params file]: no level within 3 mV of a trip"
    }

    # pins against their reference nodes
    set errors 0
    set apart 0.0
    set from [lindex [dict get $wave time] 0]
    foreach level $levels {
        set to [dict get $level end]
        foreach k {1 2} {
            set distance [Apart $wave pad$k ref$k $from $to]
            set apart [expr {max($apart, $distance)}]
            if {$distance > 0.8} {
                incr errors
            }
        }
        set from $to
    }

    # output devices below the release
    set forced 1
    foreach level $levels {
        set vdd [dict get $level vdd]
        if {$vdd > $rise} {
            set forced 0
        } elseif {$vdd < $fall} {
            set forced 1
        }
        if {!$forced || abs($vdd - $rise) < 5e-3 || abs($vdd - $fall) < 5e-3} {
            continue
        }
        set start [dict get $level calm]
        set end   [dict get $level end]
        foreach k {1 2} {
            if {[measure::extreme $wave pg$k min $start $end] < $vddio - 0.3
                    || [measure::extreme $wave ng$k max $start $end] > 0.3} {
                incr errors
            }
        }
    }

    return [list \
        iddio_max      $worst \
        iddio_max_vdd  $worst_vdd \
        iddio_near_max $near \
        iddio_near_vdd $near_vdd \
        errors         $errors \
        pin_ref_max    $apart \
        trip_rise      $rise \
        trip_fall      $fall]
}

# ----------------------------------------------------------------------------
# Output enable
# ----------------------------------------------------------------------------

# Enable time from oe at vdd/2 to the pin at vddio/2, and disable time from
# oe at vdd/2 to a 0.3 V move of the pin off the level it held then. pad1 is
# driven high and pad2 low.
proc post::oe_timing {wave params} {
    lassign [rails $params] vdd vddio
    set mid  [expr {$vdd / 2.0}]
    set half [expr {$vddio / 2.0}]

    set enable    [measure::cross $wave oe $mid rise]
    set disable   [measure::cross $wave oe $mid fall $enable]
    set highOn    [measure::cross $wave pad1 $half rise $enable]
    set lowOn     [measure::cross $wave pad2 $half fall $enable]
    set highLevel [measure::value_at $wave pad1 $disable]
    set lowLevel  [measure::value_at $wave pad2 $disable]
    if {!($highLevel > $half) || !($lowLevel < $half)} {
        error "pins at [format %.3f $highLevel] V and [format %.3f $lowLevel] V when oe falls, not at their driven levels"
    }
    set highOff [measure::cross $wave pad1 [expr {$highLevel - 0.3}] fall $disable]
    set lowOff  [measure::cross $wave pad2 [expr {$lowLevel + 0.3}] rise $disable]

    return [list \
        t_enable_high  [expr {($highOn - $enable) * 1e9}] \
        t_enable_low   [expr {($lowOn - $enable) * 1e9}] \
        t_disable_high [expr {($highOff - $disable) * 1e9}] \
        t_disable_low  [expr {($lowOff - $disable) * 1e9}]]
}

# Leakage into a disabled pin held at 0 V (ileak1) and at vddio (ileak2), the
# larger magnitude of the input-low and input-high means, and the widest
# excursion of the two pulled pins over the whole run.
proc post::oe_off {wave params} {
    set spans {}
    foreach level {low high} {
        lappend spans [expr {[measure::param $params ${level}_from_ns] * 1e-9}] \
            [expr {[measure::param $params ${level}_to_ns] * 1e-9}]
    }
    set leak {}
    foreach column {ileak1 ileak2} {
        set worst 0.0
        foreach {from to} $spans {
            set worst [expr {max($worst, abs([measure::average $wave $column $from $to]))}]
        }
        lappend leak [expr {$worst * 1e6}]
    }
    set move 0.0
    foreach column {pad3 pad4} {
        set values [measure::column $wave $column]
        set move [expr {max($move, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    return [list leak_low [lindex $leak 0] leak_high [lindex $leak 1] pin_move $move]
}

# Both output devices conducting (ng above 20 % of vddio, pg below 80 %) over
# the whole run, the shortest handover from one device to the other, and the
# pins that miss their level 3.5 ns after an event that leaves them
# enabled. Pin 1 is enabled after its even events, pin 2 after its odd ones,
# high and low. An enable that turns on the device of the old input level
# first is a wrong enable, and setup_ns is the largest skew (oe after a) of
# one, or the smallest skew of the run where there is none.
proc post::oe_skew {wave params} {
    lassign [rails $params] vdd vddio
    set mid   [expr {$vdd / 2.0}]
    set low   [expr {0.2 * $vddio}]
    set high  [expr {0.8 * $vddio}]
    set first   [expr {[measure::param $params first_ns] * 1e-9}]
    set spacing [expr {[measure::param $params spacing_ns] * 1e-9}]
    set events  [integer $params events]
    if {$events < 2} {
        error "[dict get $params file]: events is $events, need at least 2"
    }

    set overlap 0.0
    set gaps {}
    foreach k {1 2} {
        set nmos [list ng$k above $low]
        set pmos [list pg$k below $high]
        set overlap [expr {$overlap + [measure::overlap $wave $nmos $pmos]}]
        lappend gaps {*}[measure::handovers \
            [measure::intervals $wave $nmos $nmos] [measure::intervals $wave $pmos $pmos]]
    }
    if {[llength $gaps] == 0} {
        error "no handover between the output devices in the run"
    }

    set errors 0
    set wrong 0
    set skews {}
    set late -Inf
    for {set event 0} {$event < $events} {incr event} {
        set start [expr {$first + ($event - 0.5) * $spacing}]
        set check [expr {$first + $event * $spacing + 3.5e-9}]
        if {$event % 2 == 0} {
            set ok [expr {[measure::value_at $wave pad1 $check] > 0.9 * $vddio}]
            lassign [list a1 oe1 ng1 max $low] input enable gate sense level
        } else {
            set ok [expr {[measure::value_at $wave pad2 $check] < 0.1 * $vddio}]
            lassign [list a2 oe2 pg2 min $high] input enable gate sense level
        }
        if {!$ok} {
            incr errors
        }
        set edge [expr {$event % 2 == 0 ? "rise" : "fall"}]
        set enabled [measure::cross $wave $enable $mid rise $start]
        set changed [measure::cross $wave $input $mid $edge $start]
        set skew [expr {($enabled - $changed) * 1e9}]
        lappend skews $skew
        set peak [measure::extreme $wave $gate $sense [expr {min($enabled, $changed)}] $check]
        if {$sense eq "max" ? $peak > $level : $peak < $level} {
            incr wrong
            set late [expr {max($late, $skew)}]
        }
    }
    set setup [expr {$wrong ? $late : [tcl::mathfunc::min {*}$skews]}]
    return [list \
        overlap_ps    [expr {$overlap * 1e12}] \
        dead_min_ps   [expr {[tcl::mathfunc::min {*}$gaps] * 1e12}] \
        handovers     [llength $gaps] \
        errors        $errors \
        wrong_enables $wrong \
        setup_ns      $setup]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

# Figures of one bench as name and printed value pairs.
proc post::run {bench folder} {
    variable benches
    if {$bench ni $benches} {
        error "unknown bench '$bench', expected one of: [join $benches {, }]"
    }
    set wave   [measure::read_waves  [file join $folder $bench.dat]]
    set params [measure::read_params [file join $folder $bench.par]]
    rails $params
    set result {}
    foreach {name value} [$bench $wave $params] {
        if {[string is entier -strict $value]} {
            set text $value
        } else {
            set text [format %.6g $value]
        }
        if {![measure::is_number $text]} {
            error "$bench.$name is $text, not a finite number"
        }
        lappend result $name $text
    }
    return $result
}

proc post::main {arguments} {
    global env
    if {[catch {
        switch -- [llength $arguments] {
            1 {
                if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
                    error "no folder given and SIGNOFF_DIR is not set"
                }
                set folder $env(SIGNOFF_DIR)
            }
            2 {
                set folder [lindex $arguments 1]
            }
            default {
                error "usage: tclsh tools/post.tcl BENCH ?FOLDER?"
            }
        }
        set figures [run [lindex $arguments 0] $folder]
    } message]} {
        puts "error: [string map {\n { }} $message]"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [post::main $argv]
}
