# ============================================================================
# ls_core.tcl  Magic layout of the level shifter core
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Stages run left to right in signal order. Each stage holds an nmos list and
# a pmos list, both centred in the stage, so the two devices of a gate face
# each other across the gate channel. Entries of a list:
#   device NAME [flip]      one device, drain on the left of its first finger,
#                           or its source with flip
#   group DUMMIES FINGERS   fingers in one diffusion, NAME:d has its drain on
#                           the left, NAME:s its source; DUMMIES at each end
#   ring ENTRY              ENTRY inside a p+ guard ring on vss (nmos only)
#   gap UM                  extra space
# A tie between stages is a substrate tie under the vss rail. Every device of
# the netlist must have exactly one place here.

# vdd detector and forced state
set detector_plan {
    {stage {{device xrise1} {device xrise2} {device xrise3}}   {{device xcouple}}}
    {stage {{device xhold1} {device xhold2} {device xhold3} {device xhold_s}}
           {{device xst_p1} {device xst_p2}}}
    {tie}
    {stage {{device xst_n1} {device xst_n2} {device xst_pf}}   {{device xst_nf}}}
    {tie}
    {stage {{device xinv_n}}                  {{device xinv_p}}}
    {stage {{device xfix_b}}                  {{device xfix_a flip}}}
    {tie}
    {stage {{device xokd_n} {device xokd_c}}  {{device xokd_p}}}
}

# The pull-down drains undershoot to about -0.5 V on every edge, so the
# pull-downs stand in a substrate ring that lies between their drains and the
# vddio wells.
set shifter_plan {
    {stage {{ring {group 1 {xpd_a:d xpd_b:s xpd_b:d xpd_a:s xpd_a:d xpd_b:s xpd_b:d xpd_a:s}}}}
           {{group 1 {xlat_a:d xlat_b:s}} {group 1 {xas_a:d xcut_a:d xcut_b:s xas_b:s}}}}
    {stage {{device xda_n} {device xha_n}}    {{device xda_p} {device xha_p}}}
    {stage {{device xfix_c flip} {device xdb_n} {device xhb_n}}
           {{device xdb_s flip} {device xdb_p flip} {device xhb_p}}}
    {tie}
}

# output enable shifter
set enable_plan {
    {stage {{device xocut_on} {device xopd_on}}
           {{device xolat_a} {device xoas_a} {device xocut_a} {device xofix_a}}}
    {stage {{device xopd_off} {device xofix_b}}
           {{device xolat_b} {device xoas_b} {device xocut_b}}}
    {stage {{device xoen_n} {device xoha_n}}  {{device xoen_p} {device xoha_p}}}
    {stage {{device xoenb_n} {device xohb_n}} {{device xoenb_p} {device xohb_p}}}
    {tie}
}

# pre-driver
set predriver_plan {
    {stage {{device xsbb_n}}                  {{device xsbb_p}}}
    {stage {{group 0 {xnd_na:d xnd_ng:d}} {device xnd_ne}}
           {{device xnd_pa flip} {device xnd_pg} {device xnd_pe} {device xfix_nd}}}
    {stage {{device xng_n}}                   {{device xng_p}}}
    {stage {{group 0 {xnr_nb:s xnr_nn:d}} {device xnr_ne}}
           {{group 0 {xnr_pb:s xnr_pn:s xnr_pn:d xnr_pb:d}} {device xnr_pe}}}
    {stage {{device xpg_n}}                   {{device xpg_p} {device xfix_pg}}}
    {tie}
}

set floorplan [list {tie} {*}$detector_plan {*}$shifter_plan {*}$enable_plan {*}$predriver_plan]

# The shifter nodes switch in opposite directions, so their jogs keep off
# adjacent channel levels, where the coupling would count twice in the delay.
set apart_nets {sa sb}

# The long pull-up lies along the top edge, above the vddio rail, with its
# drain over the gate of the device named second
set top_device {xload xcouple}

# Port edges. A port on the left or right edge runs there on its channel
# level, one on the bottom edge drops over the outer dummy on the side named,
# and one on the top edge is labelled on the gate contact of the pull-up.
set port_edges {
    vdd_low left
    oe_p    left
    oe_n    left
    vdd_ok  left
    dp  {bottom left}
    dn  {bottom right}
    vdd top
    pg  right
    ng  right
}

set top_cell  ls_core
set netlist   spice/ls_core.sp
set out_dir   build/layout

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------
# Dummies stand 0.8 um off, not at the minimum, and the channel levels lie
# 0.7 um apart, both to cut coupling: the first halves that of the outer
# pull-down drains (sa) to their dummies.
set gap_device    0.80
set gap_dummy     0.80
set tie_width     1.00
set rail_width    1.20
set row_to_rail   0.80
set edge_margin   1.00
set level_pitch   0.70
set level_margin  0.80
set well_margin   0.62
set m1_clearance  0.45
set m3_clearance  0.55
set jog_clearance 0.25

# Guard ring: width of its diffusion, space to the diffusion inside, and the
# top side's height over the nmos row, clear of the gate contacts (Cnt.e)
set ring_width    0.30
set ring_space    0.50
set ring_to_row   0.50

# Generator geometry of the thick-oxide devices. The poly contact is moved
# 0.04 um further out than the kit's default, because at 0.3 um width the
# default leaves 0.16 um between the gate and drain Metal1 (M1.b).
set gate_to_contact   0.19
set pad_offset        0.26
set pad_extension     0.41
set poly_extension    0.18
set contact_edge      0.15

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
proc read_subckts {path subckts_var} {
    upvar $subckts_var subckts
    set folder [file dirname $path]
    set stream [open $path]
    set lines {}
    foreach line [split [read $stream] \n] {
        set line [string tolower [string trim $line]]
        regsub {\$.*} $line {} line
        regsub {;.*} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $stream

    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .include {
                read_subckts [file join $folder [string trim [lindex $words 1] {"'}]] subckts
            }
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current ports [lrange $words 2 end]
                dict set subckts $current lines {}
            }
            .ends {
                set current ""
            }
            default {
                if {$current ne ""} {
                    dict with subckts $current {lappend lines $words}
                }
            }
        }
    }
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpf])?} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {set value [expr {$value * [dict get $scale $suffix]}]}
    return $value
}

# Devices of the flattened core: name -> type d g s b w l nf
proc flatten {subckts name nets prefix devices_var} {
    upvar $devices_var devices
    set ports [dict get $subckts $name ports]
    foreach word [dict get $subckts $name lines] {
        set instance [lindex $word 0]
        if {[string index $instance 0] ne "x"} {
            error "$name: only subcircuit and device instances are drawn: $instance"
        }
        set params [lsearch -all -inline -glob $word *=*]
        set fields [lsearch -all -inline -not -glob [lrange $word 1 end] *=*]
        set model [lindex $fields end]
        set terminals {}
        foreach net [lrange $fields 0 end-1] {
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend terminals [lindex $nets $index]
            } else {
                lappend terminals "$prefix$net"
            }
        }
        if {[dict exists $subckts $model]} {
            flatten $subckts $model $terminals "$prefix${instance}_" devices
            continue
        }
        if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
            error "$name: model $model is not drawn"
        }
        set values {m 1 ng 1}
        foreach param $params {
            lassign [split $param =] key value
            dict set values $key $value
        }
        if {[dict get $values m] != 1} {
            error "$instance: m must be 1"
        }
        if {[dict exists $devices $instance]} {
            error "$instance appears twice in the core"
        }
        lassign $terminals d g s b
        dict set devices $instance [dict create type $model d $d g $g s $s b $b \
            w [format %.4f [expr {[spice_number [dict get $values w]] * 1e6}]] \
            l [format %.4f [expr {[spice_number [dict get $values l]] * 1e6}]] \
            nf [dict get $values ng]]
    }
}

# Internal nets keep their own names where these are unique in the core
proc short_names {devices} {
    set full {}
    dict for {name device} $devices {
        foreach key {d g s b} {dict set full [dict get $device $key] 1}
    }
    set rename {}
    foreach net [dict keys $full] {
        if {[regexp {^(x[a-z0-9]+_)+(.+)$} $net -> -> tail]} {
            set short $tail
        } else {
            set short $net
        }
        dict lappend rename $short $net
    }
    set map {}
    dict for {short nets} $rename {
        foreach net $nets {
            dict set map $net [expr {[llength $nets] == 1 ? $short : $net}]
        }
    }
    dict for {name device} $devices {
        foreach key {d g s b} {
            dict set devices $name $key [dict get $map [dict get $device $key]]
        }
    }
    return $devices
}

set subckts {}
read_subckts $netlist subckts
set devices {}
flatten $subckts $top_cell [dict get $subckts $top_cell ports] "" devices
set devices [short_names $devices]
set ports [dict get $subckts $top_cell ports]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Metal1 needs 0.01 um beside a via1 and 0.05 um at its ends (V1.c, V1.c1)
proc via {level x y} {
    set upper [dict get {1 m2 2 m3 3 m4} $level]
    set lower [dict get {1 m1 2 m2 3 m3} $level]
    set half [expr {$level == 1 ? 0.125 : 0.1}]
    set end  [expr {$level == 1 ? 0.155 : 0.145}]
    rect $lower [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
    rect $upper [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hline {layer y x1 x2 {width 0.2}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc finger_pitch {l} {
    return [expr {$l + 2 * $::gate_to_contact}]
}

# ----------------------------------------------------------------------------
# Lists to fingers
# ----------------------------------------------------------------------------
# Every entry becomes one generator call with the net of each diffusion
# contact and of each gate.

proc device_fingers {name nf flip} {
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers "$name:[expr {($i % 2 == 0) != $flip ? "d" : "s"}]"
    }
    return $fingers
}

proc expand_group {devices fingers dummies} {
    set first [lindex [split [lindex $fingers 0] :] 0]
    if {![dict exists $devices $first]} {error "no device $first in the netlist"}
    set type [dict get $devices $first type]
    set finger_w [expr {[dict get $devices $first w] / [dict get $devices $first nf]}]
    set l [dict get $devices $first l]
    set contacts {}
    set gates {}
    set counts {}
    foreach finger $fingers {
        lassign [split $finger :] name side
        if {![dict exists $devices $name]} {error "no device $name in the netlist"}
        set device [dict get $devices $name]
        set w [expr {[dict get $device w] / [dict get $device nf]}]
        if {[dict get $device type] ne $type || abs($w - $finger_w) > 1e-6 || abs([dict get $device l] - $l) > 1e-6} {
            error "$name differs in type or size from $first in one diffusion"
        }
        dict incr counts $name
        set left  [dict get $device [expr {$side eq "d" ? "d" : "s"}]]
        set right [dict get $device [expr {$side eq "d" ? "s" : "d"}]]
        if {[llength $contacts] && [lindex $contacts end] ne $left} {
            error "$name: contact net $left meets [lindex $contacts end]"
        }
        if {![llength $contacts]} {lappend contacts $left}
        lappend contacts $right
        lappend gates [dict get $device g]
    }
    dict for {name count} $counts {
        if {$count != [dict get $devices $name nf]} {
            error "$name has [dict get $devices $name nf] fingers, the group draws $count"
        }
    }
    return [dict create kind mos type $type w $finger_w l $l contacts $contacts gates $gates \
        dummies $dummies names [dict keys $counts] dummy_x {} ring 0]
}

proc list_items {devices entries} {
    set items {}
    foreach entry $entries {
        switch -- [lindex $entry 0] {
            gap {
                lappend items [dict create kind gap width [lindex $entry 1]]
            }
            device {
                lassign $entry - name option
                if {![dict exists $devices $name]} {error "no device $name in the netlist"}
                set flip [expr {$option eq "flip"}]
                lappend items [expand_group $devices \
                    [device_fingers $name [dict get $devices $name nf] $flip] 0]
            }
            group {
                lappend items [expand_group $devices [lindex $entry 2] [lindex $entry 1]]
            }
            ring {
                set inner [list_items $devices [lrange $entry 1 end]]
                if {[llength $inner] != 1 || [dict get [lindex $inner 0] kind] ne "mos"} {
                    error "a ring holds one device or group: $entry"
                }
                lappend items [dict replace [lindex $inner 0] ring 1]
            }
            default {
                error "unknown floorplan entry: $entry"
            }
        }
    }
    return $items
}

# Centres of the items of one list from x_start, and the width of the list
proc list_layout {items x_start} {
    global gap_device gap_dummy contact_edge ring_space ring_width
    set x $x_start
    set placed {}
    set first 1
    foreach item $items {
        if {[dict get $item kind] eq "gap"} {
            set x [expr {$x + [dict get $item width]}]
            continue
        }
        if {!$first} {set x [expr {$x + $gap_device}]}
        set first 0
        set pitch [finger_pitch [dict get $item l]]
        set dummy_width [expr {$pitch + 2 * $contact_edge}]
        set body [expr {[llength [dict get $item gates]] * $pitch + 2 * $contact_edge}]
        set centres {}
        set ring [expr {[dict get $item ring] ? $ring_width + $ring_space : 0.0}]
        set x [expr {$x + $ring}]
        for {set i 0} {$i < [dict get $item dummies]} {incr i} {
            lappend centres [expr {$x + $dummy_width / 2}]
            set x [expr {$x + $dummy_width + $gap_dummy}]
        }
        dict set item x [expr {$x + $body / 2}]
        set x [expr {$x + $body}]
        for {set i 0} {$i < [dict get $item dummies]} {incr i} {
            set x [expr {$x + $gap_dummy}]
            lappend centres [expr {$x + $dummy_width / 2}]
            set x [expr {$x + $dummy_width}]
        }
        set x [expr {$x + $ring}]
        dict set item dummy_x $centres
        lappend placed $item
    }
    return [list $placed [expr {$x - $x_start}]]
}

# Contacts and gates of an item: kind index x net
proc item_terminals {item} {
    set pitch [finger_pitch [dict get $item l]]
    set nf [llength [dict get $item gates]]
    set x0 [dict get $item x]
    set list {}
    set k 0
    foreach net [dict get $item contacts] {
        lappend list [list contact $k [expr {$x0 + ($k - $nf / 2.0) * $pitch}] $net]
        incr k
    }
    set k 0
    foreach net [dict get $item gates] {
        lappend list [list gate $k [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $pitch}] $net]
        incr k
    }
    return $list
}

dict for {name device} $devices {
    set rail [expr {[dict get $device type] eq "sg13_hv_nmos" ? "vss" : "vddio"}]
    if {[dict get $device b] ne $rail} {
        error "$name: bulk [dict get $device b], the layout ties it to $rail"
    }
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
lassign $top_device load_name anchor_name
if {![dict exists $devices $load_name]} {error "no device $load_name in the netlist"}

set stages {}
set placed_names [list $load_name]
foreach entry $floorplan {
    switch -- [lindex $entry 0] {
        tie {
            lappend stages tie
        }
        stage {
            set stage {}
            foreach entries [lrange $entry 1 2] type {sg13_hv_nmos sg13_hv_pmos} {
                set items [list_items $devices $entries]
                foreach item $items {
                    if {[dict get $item kind] ne "mos"} continue
                    if {[dict get $item type] ne $type} {error "[dict get $item names] in the wrong row"}
                    if {[dict get $item ring] && $type ne "sg13_hv_nmos"} {
                        error "[dict get $item names]: a guard ring is drawn in the nmos row only"
                    }
                    lappend placed_names {*}[dict get $item names]
                }
                lappend stage $items
            }
            lappend stages $stage
        }
        default {
            error "unknown floorplan entry: $entry"
        }
    }
}

# every device of the netlist placed exactly once
set twice [lsort -unique [lmap name $placed_names {
    expr {[llength [lsearch -all -exact $placed_names $name]] > 1 ? $name : [continue]}
}]]
if {[llength $twice]} {
    error "placed more than once in the floorplan: [join $twice {, }]"
}
set missing [lmap name [dict keys $devices] {expr {$name in $placed_names ? [continue] : $name}}]
if {[llength $missing]} {
    error "no place in the floorplan for: [join $missing {, }]"
}

set rows {nmos {} pmos {}}
set ties {}
set x $edge_margin
set started 0
foreach stage $stages {
    if {$stage eq "tie"} {
        lappend ties [expr {$started ? $x - $gap_device / 2 : $x}]
        continue
    }
    lassign [list_layout [lindex $stage 0] 0.0] n_placed n_width
    lassign [list_layout [lindex $stage 1] 0.0] p_placed p_width
    set stage_width [expr {max($n_width, $p_width)}]
    foreach row {nmos pmos} list [list $n_placed $p_placed] size [list $n_width $p_width] {
        set shift [expr {$x + ($stage_width - $size) / 2}]
        foreach item $list {
            dict set item x [expr {[dict get $item x] + $shift}]
            dict set item dummy_x [lmap centre [dict get $item dummy_x] {expr {$centre + $shift}}]
            dict lappend rows $row $item
        }
    }
    set x [expr {$x + $stage_width + $gap_device}]
    set started 1
}
set core_right [expr {$x - $gap_device}]

# pull-up along the top, drain next to the anchor gate
set anchor_x ""
foreach item [dict get $rows pmos] {
    if {$anchor_name in [dict get $item names]} {
        set anchor_x [lindex [lsearch -inline -index 0 [item_terminals $item] gate] 2]
    }
}
if {$anchor_x eq ""} {error "$anchor_name is not in the pmos row"}
set load [expand_group $devices [device_fingers $load_name [dict get $devices $load_name nf] 0] 0]
if {[dict get $load type] ne "sg13_hv_pmos" || [llength [dict get $load gates]] != 1} {
    error "$load_name must be a pmos of one finger"
}
set load_pitch [finger_pitch [dict get $load l]]
set load_drain_x [expr {$anchor_x - 0.45}]
set load_gate_x  [expr {$anchor_x + 0.45}]
dict set load x [expr {$load_drain_x + $load_pitch / 2}]
lassign [dict get $load contacts] load_drain load_source
if {$load_source ne "vddio"} {error "$load_name: source on $load_source, expected vddio"}

set width [expr {max($core_right, [dict get $load x] + $load_pitch / 2 + $contact_edge) + $edge_margin}]

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
# Rail contacts reach their rail on Metal1. A net on contacts of one item only
# is joined by a Metal3 bar on the far side of the row. Every other net runs
# to one Metal2 jog in the gate channel, from gates on Metal1 and from
# contacts on Metal3. A terminal is: net side layer x place index, where side
# is n or p for the rows and top for the pull-up.

set terminals {}
set uses {}
foreach row {nmos pmos} {
    set rail [expr {$row eq "nmos" ? "vss" : "vddio"}]
    set side [expr {$row eq "nmos" ? "n" : "p"}]
    set number 0
    foreach item [dict get $rows $row] {
        foreach terminal [item_terminals $item] {
            lassign $terminal kind index x net
            if {$net in {vss vddio}} {
                if {$net ne $rail || $kind eq "gate"} {error "[dict get $item names]: $kind on $net"}
                continue
            }
            set layer [expr {$kind eq "gate" ? "m1" : "m3"}]
            lappend terminals [list $net $side $layer $x "$row $number" $index]
            dict incr uses $net
        }
        incr number
    }
}
lappend terminals [list $load_drain top m3 $load_drain_x load 0]
lappend terminals [list [lindex [dict get $load gates] 0] top m3 $load_gate_x load 1]
dict incr uses $load_drain
dict incr uses [lindex [dict get $load gates] 0]

set channel_nets {}
set bar_nets {}
dict for {net count} $uses {
    set mine [lsearch -all -inline -index 0 $terminals $net]
    if {$count == 1 && $net ni $ports} continue
    set items [lsort -unique [lmap terminal $mine {lindex $terminal 4}]]
    set layers [lsort -unique [lmap terminal $mine {lindex $terminal 2}]]
    if {$net ni $ports && [llength $items] == 1 && $layers eq "m3" && [lindex $items 0] ne "load"} {
        lappend bar_nets $net
    } else {
        lappend channel_nets $net
    }
}
foreach port $ports {
    if {$port ni $channel_nets && $port ni {vss vddio}} {error "port $port reaches no channel"}
}

# A port on the bottom edge leaves the channel on Metal3 over the outer dummy,
# on the side named, of the nmos item that holds the port's first terminal
dict for {net edge} $port_edges {
    lassign $edge where side
    if {$where ne "bottom"} continue
    set first [lsearch -inline -index 0 $terminals $net]
    if {[lindex $first 1] ne "n"} {error "port $net has no nmos terminal"}
    set dummies [dict get [lindex [dict get $rows nmos] [lindex $first 4 1]] dummy_x]
    if {![llength $dummies]} {error "port $net: its item has no dummies"}
    set x [expr {$side eq "left" ? [lindex $dummies 0] : [lindex $dummies end]}]
    lappend terminals [list $net n m3 $x port 0]
}

# ----------------------------------------------------------------------------
# Channel levels
# ----------------------------------------------------------------------------
# A terminal from below and one from above that share a column on one layer
# force the lower net to a lower level. Levels fill bottom up, left edge first.

set channel_terminals [lsearch -all -inline -regexp $terminals "^([join $channel_nets |]) "]
set below {}
foreach first $channel_terminals {
    lassign $first net_a side_a layer_a x_a
    foreach second $channel_terminals {
        lassign $second net_b side_b layer_b x_b
        if {$net_a eq $net_b || $layer_a ne $layer_b} continue
        set clearance [expr {$layer_a eq "m1" ? $m1_clearance : $m3_clearance}]
        if {abs($x_a - $x_b) >= $clearance} continue
        if {$side_a eq "n" && $side_b ne "n"} {
            dict lappend below $net_b $net_a
        } elseif {$side_a eq $side_b || ($side_a eq "top" && $side_b eq "p")} {
            error "$net_a and $net_b share the column at x [snap $x_a] on $layer_a"
        }
    }
}

set span {}
foreach net $channel_nets {
    set xs [lmap terminal [lsearch -all -inline -index 0 $channel_terminals $net] {lindex $terminal 3}]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set edge [expr {[dict exists $port_edges $net] ? [dict get $port_edges $net] : ""}]
    if {$edge eq "left"} {
        set x1 0.0
    } elseif {$edge eq "right"} {
        set x2 $width
    } elseif {$x2 - $x1 < 0.5} {
        set middle [expr {($x1 + $x2) / 2}]
        set x1 [expr {$middle - 0.25}]
        set x2 [expr {$middle + 0.25}]
    }
    dict set span $net [list [expr {max(0.0, $x1 - 0.145)}] [expr {min($width, $x2 + 0.145)}]]
}

set level {}
set remaining [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::span $a] 0] < [lindex [dict get $::span $b] 0] ? -1 : 1}
}}} $channel_nets]
set index 0
while {[llength $remaining]} {
    set taken {}
    set right -1e9
    foreach net $remaining {
        lassign [dict get $span $net] x1 x2
        set ready 1
        if {[dict exists $below $net]} {
            foreach lower [dict get $below $net] {
                if {![dict exists $level $lower]} {set ready 0}
            }
        }
        if {$ready && $x1 >= $right + $jog_clearance} {
            lappend taken $net
            set right $x2
        }
    }
    if {![llength $taken]} {error "no order of levels for: $remaining"}
    foreach net $taken {dict set level $net $index}
    set remaining [lmap net $remaining {expr {$net in $taken ? [continue] : $net}}]
    incr index
}
set levels $index

# Then each net moves to the free level where its wiring is shortest, alone
# or by trading levels with another net: a net with more terminals above
# rises. A run beside a jog on the next level counts too, as its coupling
# costs about as much as the same length of vertical line.
proc overlap {net other} {
    lassign [dict get $::span $net] a1 a2
    lassign [dict get $::span $other] b1 b2
    return [expr {max(0.0, min($a2, $b2) - max($a1, $b1))}]
}

proc level_cost {net k} {
    global channel_terminals level level_pitch apart_nets
    set cost 0.0
    foreach terminal [lsearch -all -inline -index 0 $channel_terminals $net] {
        set sign [expr {[lindex $terminal 1] eq "n" ? 1 : -1}]
        set cost [expr {$cost + $sign * $k * $level_pitch}]
    }
    dict for {other other_level} $level {
        if {$other ne $net && abs($other_level - $k) == 1} {
            set weight [expr {$net in $apart_nets && $other in $apart_nets ? 20.0 : 1.2}]
            set cost [expr {$cost + $weight * [overlap $net $other]}]
        }
    }
    return $cost
}

proc level_free {net k} {
    global level below jog_clearance
    dict for {other other_level} $level {
        if {$other eq $net} continue
        lassign [dict get $::span $net] a1 a2
        lassign [dict get $::span $other] b1 b2
        if {$other_level == $k && $a1 < $b2 + $jog_clearance && $b1 < $a2 + $jog_clearance} {return 0}
        if {[dict exists $below $net] && $other in [dict get $below $net] && $other_level >= $k} {return 0}
        if {[dict exists $below $other] && $net in [dict get $below $other] && $other_level <= $k} {return 0}
    }
    return 1
}

for {set pass 0} {$pass < 10} {incr pass} {
    set moved 0
    foreach net $channel_nets {
        set best [dict get $level $net]
        set best_cost [level_cost $net $best]
        for {set k 0} {$k < $levels} {incr k} {
            if {$k == $best || ![level_free $net $k]} continue
            set cost [level_cost $net $k]
            if {$cost < $best_cost - 1e-6} {
                set best $k
                set best_cost $cost
            }
        }
        if {$best != [dict get $level $net]} {
            dict set level $net $best
            set moved 1
        }
    }

    # two nets trade levels where neither can move alone
    foreach first $channel_nets {
        foreach second $channel_nets {
            set first_level [dict get $level $first]
            set second_level [dict get $level $second]
            if {$first_level >= $second_level} continue
            set cost [expr {[level_cost $first $first_level] + [level_cost $second $second_level]}]
            dict set level $first $second_level
            dict set level $second $first_level
            if {[level_free $first $second_level] && [level_free $second $first_level] &&
                [level_cost $first $second_level] + [level_cost $second $first_level] < $cost - 1e-6} {
                set moved 1
            } else {
                dict set level $first $first_level
                dict set level $second $second_level
            }
        }
    }
    if {!$moved} break
}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------
# Bottom up: vss rail, nmos row, gate channel, pmos row, vddio rail, pull-up
proc row_height {items} {
    set height 0.0
    foreach item $items {set height [expr {max($height, [dict get $item w])}]}
    return $height
}

set vss_y1    0.30
set vss_y2    [expr {$vss_y1 + $rail_width}]
set n_top     [expr {$vss_y2 + $row_to_rail + [row_height [dict get $rows nmos]]}]
set n_margin  $level_margin
if {1 in [lmap item [dict get $rows nmos] {dict get $item ring}]} {
    # Metal1 on a ring's top side ends 0.36 um above its diffusion edge, and a
    # via1 pad on the first level must stand 0.18 um clear of it (M1.b).
    set n_margin [expr {max($level_margin, $ring_to_row + 0.36 + 0.18 + 0.155)}]
}
set level_y0  [expr {$n_top + $n_margin}]
set p_bottom  [expr {$level_y0 + ($levels - 1) * $level_pitch + $level_margin}]
set p_top     [expr {$p_bottom + [row_height [dict get $rows pmos]]}]
set vddio_y1  [expr {$p_top + $row_to_rail}]
set vddio_y2  [expr {$vddio_y1 + $rail_width}]
set load_yc   [expr {$vddio_y2 + $row_to_rail + [dict get $load w] / 2}]
set load_pad  [expr {$load_yc + [dict get $load w] / 2 + $pad_offset}]
set height    [expr {$load_yc + [dict get $load w] / 2 + $pad_extension + 0.4}]

proc level_y {net} {
    return [expr {$::level_y0 + [dict get $::level $net] * $::level_pitch}]
}

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------
random seed 20250101
drc off
load $top_cell -silent
box values 0 0 0 0

# one generated cell for each distinct device
set generated {}
# Only dummies and the pull-up keep the generator's via1 and Metal2 on every
# contact. Elsewhere Metal2 along a contact would only add coupling, and a
# lone Metal2 square on a gate contact would be below the minimum area (M2.d).
proc device_cell {type w l nf pad {vias 0}} {
    global generated
    set key [list $type $w $l $nf $pad $vias]
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    box values 0 0 0 0
    set top [expr {$pad eq "top"}]
    magic::gencell sg13g2::$type scratch w [snap $w] l [snap $l] nf $nf m 1 \
        topc $top botc [expr {!$top}] guard 0 doports 0 \
        viagate [expr {$vias ? 100 : 0}] viasrc [expr {$vias ? 100 : 0}] \
        viadrn [expr {$vias ? 100 : 0}] gate_to_polycont $::pad_offset
    select cell scratch
    set def [instance list celldef scratch]
    delete
    dict set generated $key $def
    return $def
}

# origin of a generated device with its diffusion centred at y
proc device_origin {y pad} {
    global pad_extension poly_extension
    set shift [expr {($pad_extension - $poly_extension) / 2}]
    return [expr {$pad eq "top" ? $y + $shift : $y - $shift}]
}

# Tie: diffusion, contact and Metal1 over the box, via1 and Metal2 along it
proc draw_tie {well x1 y1 x2 y2} {
    set diffusion [expr {$well eq "substrate" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$well eq "substrate" ? "hvpsc" : "hvnsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    if {$y2 - $y1 >= $x2 - $x1} {
        rect m2 [expr {$xc - 0.1}] [expr {$y1 + 0.2}] [expr {$xc + 0.1}] [expr {$y2 - 0.2}]
        rect via1 [expr {$xc - 0.1}] [expr {$y1 + 0.25}] [expr {$xc + 0.1}] [expr {$y2 - 0.25}]
    } else {
        rect m2 [expr {$x1 + 0.2}] [expr {$yc - 0.1}] [expr {$x2 - 0.2}] [expr {$yc + 0.1}]
        rect via1 [expr {$x1 + 0.25}] [expr {$yc - 0.1}] [expr {$x2 - 0.25}] [expr {$yc + 0.1}]
    }
}

# Narrow contacts: Metal1 grown away from the gate contact (M1.d)
proc widen_contacts {item yc sign} {
    if {[dict get $item w] >= 0.5} return
    set pitch [finger_pitch [dict get $item l]]
    set nf [llength [dict get $item gates]]
    set reach [expr {$sign * 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {[dict get $item x] + ($k - $nf / 2.0) * $pitch}]
        rect m1 [expr {$x - 0.15}] [expr {min($yc, $yc + $reach)}] [expr {$x + 0.15}] [expr {max($yc, $yc + $reach)}]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The nmos row hangs from n_top with its gate contacts on top, the pmos row
# stands on p_bottom with them at the bottom, both facing the gate channel.
foreach row {nmos pmos} {
    set pad       [expr {$row eq "nmos" ? "top" : "bottom"}]
    set dummy_pad [expr {$row eq "nmos" ? "bottom" : "top"}]
    set edge      [expr {$row eq "nmos" ? $n_top : $p_bottom}]
    set sign      [expr {$row eq "nmos" ? -1 : 1}]
    set rail_edge [expr {$row eq "nmos" ? $vss_y2 - 0.1 : $vddio_y1 + 0.1}]
    set rail      [expr {$row eq "nmos" ? "vss" : "vddio"}]
    foreach item [dict get $rows $row] {
        set w [dict get $item w]
        set l [dict get $item l]
        set nf [llength [dict get $item gates]]
        set yc [expr {$edge + $sign * $w / 2}]
        set def [device_cell [dict get $item type] $w $l $nf $pad]
        getcell $def child 0 0 parent [snap [dict get $item x]] [snap [device_origin $yc $pad]]
        widen_contacts $item $yc $sign
        set pitch [finger_pitch $l]

        # rail contacts
        foreach terminal [item_terminals $item] {
            lassign $terminal kind index x net
            if {$kind eq "contact" && $net eq $rail} {vline m1 $x $yc $rail_edge 0.26}
        }

        # dummies: every terminal on the rail, joined on Metal2 at the far side
        foreach x [dict get $item dummy_x] {
            set def [device_cell [dict get $item type] $w $l 1 $dummy_pad 1]
            getcell $def child 0 0 parent [snap $x] [snap [device_origin $yc $dummy_pad]]
            rect m2 [expr {$x - $pitch / 2 - 0.1}] [expr {min($yc, $rail_edge)}] \
                [expr {$x + $pitch / 2 + 0.1}] [expr {max($yc, $rail_edge)}]
            if {$w < 0.5} {
                foreach side {-1 1} {
                    set xs [expr {$x + $side * $pitch / 2}]
                    rect m1 [expr {$xs - 0.15}] [expr {min($yc, $yc - $sign * 0.3)}] \
                        [expr {$xs + 0.15}] [expr {max($yc, $yc - $sign * 0.3)}]
                }
            }
        }
    }
}

# pull-up, gate contact on top, source down to the vddio rail
set def [device_cell sg13_hv_pmos [dict get $load w] [dict get $load l] 1 top 1]
getcell $def child 0 0 parent [snap [dict get $load x]] [snap [device_origin $load_yc top]]
widen_contacts $load $load_yc -1
vline m2 [expr {$load_drain_x + $load_pitch}] $load_yc [expr {$vddio_y2 - 0.1}]

# ----------------------------------------------------------------------------
# Rails and ties
# ----------------------------------------------------------------------------
rect m1 0 $vss_y1 $width $vss_y2
rect m2 0 $vss_y1 $width $vss_y2
foreach x $ties {
    draw_tie substrate [expr {$x - $tie_width / 2}] [expr {$vss_y1 + 0.1}] \
        [expr {$x + $tie_width / 2}] [expr {$vss_y2 - 0.1}]
}

# Guard ring: the bottom side lies under the vss rail. The gate lines cross
# the top side on Metal1, so its Metal1 is cut into islands between them,
# each with a contact and a via1 to a Metal2 strap over the whole side.
proc draw_ring {item} {
    global n_top vss_y1 vss_y2 ring_width ring_space ring_to_row contact_edge
    set pitch [finger_pitch [dict get $item l]]
    set half [expr {[llength [dict get $item gates]] * $pitch / 2 + $contact_edge}]
    set left [expr {[dict get $item x] - $half}]
    set right [expr {[dict get $item x] + $half}]
    foreach x [dict get $item dummy_x] {
        set left [expr {min($left, $x - $pitch / 2 - $contact_edge)}]
        set right [expr {max($right, $x + $pitch / 2 + $contact_edge)}]
    }
    set x1 [expr {$left - $ring_space - $ring_width}]
    set x2 [expr {$right + $ring_space + $ring_width}]
    set y1 [expr {$n_top + $ring_to_row}]
    set y2 [expr {$y1 + $ring_width}]
    set metal_top [expr {$y1 + 0.36}]
    set via_y [expr {$y1 + 0.19}]

    draw_tie substrate $x1 [expr {$vss_y1 + 0.1}] $x2 [expr {$vss_y2 - 0.1}]

    # sides
    foreach xs [list $x1 [expr {$x2 - $ring_width}]] {
        rect hvpsd $xs [expr {$vss_y2 - 0.1}] [expr {$xs + $ring_width}] $y2
        rect m1 [expr {$xs + 0.02}] [expr {$vss_y2 - 0.1}] [expr {$xs + $ring_width - 0.02}] $metal_top
        rect hvpsc [expr {$xs + 0.07}] [expr {$vss_y2 + 0.05}] [expr {$xs + $ring_width - 0.07}] [expr {$y1 - 0.15}]
    }

    # top side, Metal1 0.18 um clear of each 0.2 um gate line (M1.b)
    rect hvpsd $x1 $y1 $x2 $y2
    set from [expr {$x1 + 0.02}]
    set segments {}
    foreach terminal [lsort -real -index 2 [lsearch -all -inline -index 0 [item_terminals $item] gate]] {
        set gate_x [lindex $terminal 2]
        lappend segments [list $from [expr {$gate_x - 0.28}]]
        set from [expr {$gate_x + 0.28}]
    }
    lappend segments [list $from [expr {$x2 - 0.02}]]
    foreach segment $segments {
        lassign $segment a b
        if {$b - $a < 0.27 - 1e-6} continue
        rect m1 $a [expr {$y1 + 0.02}] $b $metal_top
        rect hvpsc [expr {$a + 0.055}] [expr {$y1 + 0.07}] [expr {$b - 0.055}] [expr {$y2 - 0.07}]
        rect via1 [expr {$a + 0.035}] [expr {$via_y - 0.1}] [expr {$b - 0.035}] [expr {$via_y + 0.1}]
    }
    rect m2 [expr {$x1 + 0.02}] [expr {$via_y - 0.13}] [expr {$x2 - 0.02}] [expr {$via_y + 0.13}]
}

foreach item [dict get $rows nmos] {
    if {[dict get $item ring]} {draw_ring $item}
}

rect m1 0 $vddio_y1 $width $vddio_y2
rect m2 0 $vddio_y1 $width $vddio_y2
draw_tie well $edge_margin [expr {$vddio_y1 + 0.1}] [expr {$width - $edge_margin}] [expr {$vddio_y2 - 0.1}]
rect nwell 0 [expr {$p_bottom - $well_margin}] $width $height

# ----------------------------------------------------------------------------
# Contacts to Metal3
# ----------------------------------------------------------------------------
# Via1 and via2 stacked at one end of a contact, with 0.8 um of Metal2 along
# the contact for the minimum area (M2.d)
proc contact_via {x y direction} {
    via 1 $x $y
    vline m2 $x [expr {$y - $direction * 0.1}] [expr {$y + $direction * 0.8}]
    via 2 $x $y
}

# Via height on a contact of an item, at the channel end or the far end.
# Narrow contacts take it within the Metal1 grown away from the gate.
proc contact_y {row w end} {
    global n_top p_bottom
    set edge [expr {$row eq "nmos" ? $n_top : $p_bottom}]
    set sign [expr {$row eq "nmos" ? -1 : 1}]
    if {$w < 0.5} {return [expr {$edge + $sign * ($w / 2 + 0.075)}]}
    set depth [expr {$end eq "channel" ? 0.2 : $w - 0.2}]
    return [expr {$edge + $sign * $depth}]
}

# ----------------------------------------------------------------------------
# Bars on the far side
# ----------------------------------------------------------------------------
foreach net $bar_nets {
    set xs {}
    foreach terminal [lsearch -all -inline -index 0 $terminals $net] {
        lassign $terminal - side - x
        lappend xs $x
    }
    set row [expr {$side eq "n" ? "nmos" : "pmos"}]
    set item [lindex [dict get $rows $row] [lindex [lsearch -inline -index 0 $terminals $net] 4 1]]
    set y [contact_y $row [dict get $item w] far]
    foreach x $xs {contact_via $x $y [expr {$side eq "n" ? 1 : -1}]}
    hline m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ----------------------------------------------------------------------------
# Gate channel
# ----------------------------------------------------------------------------
# Terminals of one net closer than the clearance on one layer share a via at
# the level, joined by a short bar, because two vias would be too close.
proc contact_stub {terminal} {
    global rows load load_yc load_pad n_top p_bottom
    lassign $terminal net side layer x place index
    if {$place eq "port"} {
        return 0.0
    }
    if {$side eq "top"} {
        return [expr {$index == 0 ? $load_yc : $load_pad}]
    }
    set w [dict get [lindex [dict get $rows [lindex $place 0]] [lindex $place 1]] w]
    if {$layer eq "m1"} {
        return [expr {$side eq "n" ? $n_top + $::pad_offset : $p_bottom - $::pad_offset}]
    }
    return [contact_y [lindex $place 0] $w channel]
}

foreach net $channel_nets {
    set y [level_y $net]
    foreach layer {m1 m3} {
        set mine [lsort -real -index 3 [lsearch -all -inline -index 2 \
            [lsearch -all -inline -index 0 $channel_terminals $net] $layer]]
        set clusters {}
        foreach terminal $mine {
            set x [lindex $terminal 3]
            if {[llength $clusters] && $x - [lindex $clusters end end 3] < [set ${layer}_clearance]} {
                lset clusters end [concat [lindex $clusters end] [list $terminal]]
            } else {
                lappend clusters [list $terminal]
            }
        }
        foreach cluster $clusters {
            set xs [lmap terminal $cluster {lindex $terminal 3}]
            foreach terminal $cluster {
                lassign $terminal - side - x
                set from [contact_stub $terminal]
                set to [expr {$from < $y ? $y + 0.1 : $y - 0.1}]
                if {$layer eq "m1"} {
                    vline m1 $x $from $to
                } else {
                    if {[lindex $terminal 4] eq "port"} {
                    } elseif {$side eq "top"} {
                        # pull-up drain: its own short Metal2 lengthened (M2.d)
                        via 2 $x $from
                        if {[lindex $terminal 5] == 0} {hline m2 $from [expr {$x - 0.75}] $x}
                    } else {
                        contact_via $x $from [expr {$side eq "n" ? -1 : 1}]
                    }
                    vline m3 $x $from $to
                }
            }
            via [expr {$layer eq "m1" ? 1 : 2}] [lindex $xs 0] $y
            if {[llength $xs] > 1} {
                lassign [expr {$layer eq "m1" ? {0.125 0.155} : {0.145 0.1}}] half end
                rect $layer [expr {[lindex $xs 0] - $half}] [expr {$y - $end}] \
                    [expr {[lindex $xs end] + $half}] [expr {$y + $end}]
            }
        }
    }
}

dict for {net range} $span {
    lassign $range x1 x2
    hline m2 [level_y $net] $x1 $x2
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make
}

foreach port $ports {
    switch -- $port {
        vss     {port_label vss m2 0 $vss_y1 0.4 $vss_y2}
        vddio   {port_label vddio m2 0 $vddio_y1 0.4 $vddio_y2}
        default {
            set y [level_y $port]
            lassign [dict get $span $port] x1 x2
            switch -- [lindex [dict get $port_edges $port] 0] {
                left   {port_label $port m2 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.2}] [expr {$y + 0.1}]}
                right  {port_label $port m2 [expr {$x2 - 0.2}] [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]}
                top    {
                    if {$port ne [lindex [dict get $load gates] 0]} {error "port $port is not on the pull-up gate"}
                    port_label $port m2 [expr {$load_gate_x - 0.1}] [expr {$load_pad - 0.1}] \
                        [expr {$load_gate_x + 0.1}] [expr {$load_pad + 0.1}]
                }
                bottom {
                    set x [lindex [lsearch -inline -index 4 [lsearch -all -inline -index 0 $channel_terminals $port] port] 3]
                    port_label $port m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2
                }
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "ls_core.tcl: [llength [dict keys $devices]] devices, [snap $width] x [snap $height] um, $levels channel levels"
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag]
writeall force $top_cell {*}[dict values $generated]
gds write $top_cell.gds
quit -noprompt
