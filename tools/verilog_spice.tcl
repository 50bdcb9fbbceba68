#!/usr/bin/env tclsh
# ============================================================================
# verilog_spice.tcl  flat gate-level Verilog to one SPICE subcircuit
# ============================================================================
# Usage: tclsh tools/verilog_spice.tcl NETLIST.v CELLS.spice OUT.sp
#
# The subcircuit is named after the Verilog module with the suffix _cells.
# Bus bits keep their Verilog names (code[0]), which ngspice accepts as
# nodes. In the ngspice control language such names must be quoted.

proc fail {message} {
    puts stderr "verilog_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ============================================================================
# Cell pin order from the SPICE library
# ============================================================================

proc read_cells {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\.subckt\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 1]
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                break
            }
            lappend pins $word
        }
        set key [string tolower $name]
        if {[dict exists $cells $key]} {
            fail "$path: subcircuit $name is defined twice"
        }
        dict set cells $key [list $name $pins]
    }
    if {[dict size $cells] == 0} {
        fail "$path: no .subckt found"
    }
    return $cells
}

# ============================================================================
# Verilog tokens
# ============================================================================
# Each token is {kind value line}, kind being id, number or symbol.

proc tokenize {text} {
    set tokens {}
    set length [string length $text]
    set line 1
    set i 0
    while {$i < $length} {
        set char [string index $text $i]

        # whitespace and comments
        if {$char eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $char]} {
            incr i
            continue
        }
        set pair [string range $text $i [expr {$i + 1}]]
        if {$pair eq "//"} {
            set end [string first \n $text $i]
            set i [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$pair eq "/*" || $pair eq "(*"} {
            set closing [expr {$pair eq "/*" ? "*/" : "*)"}]
            set end [string first $closing $text [expr {$i + 2}]]
            if {$end < 0} {
                fail "line $line: unterminated $pair"
            }
            set skipped [string range $text $i $end]
            incr line [expr {[llength [split $skipped \n]] - 1}]
            set i [expr {$end + 2}]
            continue
        }

        # compiler directives, only `timescale is harmless here
        if {$char eq "`"} {
            set end [string first \n $text $i]
            if {$end < 0} {
                set end $length
            }
            set directive [string range $text $i [expr {$end - 1}]]
            if {![regexp {^`timescale\s} $directive]} {
                fail "line $line: compiler directive not supported: [string trim $directive]"
            }
            set i $end
            continue
        }

        # escaped identifier, ends at whitespace
        if {$char eq "\\"} {
            regexp -start [expr {$i + 1}] {\A\S*} $text name
            if {$name eq ""} {
                fail "line $line: empty escaped identifier"
            }
            lappend tokens [list id $name $line]
            incr i [expr {[string length $name] + 1}]
            continue
        }

        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_$]*} $text word]} {
            lappend tokens [list id $word $line]
            incr i [string length $word]
            continue
        }
        if {[regexp -start $i {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\A[0-9]+} $text word]} {
            lappend tokens [list number $word $line]
            incr i [string length $word]
            continue
        }
        if {[string first $char "()\[\]{},;.=:#"] >= 0} {
            lappend tokens [list symbol $char $line]
            incr i
            continue
        }
        fail "line $line: unexpected character '$char'"
    }
    lappend tokens [list end "" $line]
    return $tokens
}

# ============================================================================
# Token stream
# ============================================================================

proc peek {{ahead 0}} {
    global tokens position
    return [lindex $tokens [expr {$position + $ahead}]]
}

proc take {} {
    global tokens position
    set token [lindex $tokens $position]
    if {[lindex $token 0] ne "end"} {
        incr position
    }
    return $token
}

proc describe {token} {
    lassign $token kind value
    return [expr {$kind eq "end" ? "end of file" : "'$value'"}]
}

proc expect_symbol {symbol} {
    set token [take]
    if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne $symbol} {
        fail "line [lindex $token 2]: expected '$symbol', found [describe $token]"
    }
}

proc expect_id {what} {
    set token [take]
    if {[lindex $token 0] ne "id"} {
        fail "line [lindex $token 2]: expected $what, found [describe $token]"
    }
    return [lindex $token 1]
}

proc expect_integer {} {
    set token [take]
    if {[lindex $token 0] ne "number" || ![string is digit -strict [lindex $token 1]]} {
        fail "line [lindex $token 2]: expected an integer, found [describe $token]"
    }
    return [scan [lindex $token 1] %d]
}

proc at_symbol {symbol} {
    set token [peek]
    return [expr {[lindex $token 0] eq "symbol" && [lindex $token 1] eq $symbol}]
}

# ============================================================================
# Nets and bits
# ============================================================================
# A bit is the list {name index}, with an empty index for a scalar, or
# {const 0} and {const 1} for the rails.

proc declare {name range line} {
    global nets bit_order
    if {[dict exists $nets $name]} {
        if {[dict get $nets $name] ne $range} {
            fail "line $line: $name is declared again with another range"
        }
        return
    }
    dict set nets $name $range
    foreach bit [net_bits $name] {
        dict set bit_order $bit [dict size $bit_order]
    }
}

# Bits of a whole net, most significant first as in a concatenation.
proc net_bits {name} {
    global nets
    set range [dict get $nets $name]
    if {$range eq ""} {
        return [list [list $name ""]]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {1} {incr index $step} {
        lappend bits [list $name $index]
        if {$index == $lsb} {
            break
        }
    }
    return $bits
}

proc bit_label {bit} {
    lassign $bit name index
    return [expr {$index eq "" ? $name : "$name\[$index\]"}]
}

proc parse_range {} {
    if {![at_symbol "\["]} {
        return ""
    }
    take
    set msb [expect_integer]
    expect_symbol :
    set lsb [expect_integer]
    expect_symbol "\]"
    return [list $msb $lsb]
}

proc constant_bits {word line} {
    if {![regexp {^([0-9]+)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)$} $word -> width base digits]} {
        if {[regexp {[xXzZ?]} $word]} {
            fail "line $line: constant $word holds x or z"
        }
        fail "line $line: constant $word must be sized"
    }
    set width [scan $width %d]
    set digits [string map {_ ""} $digits]
    set radix [dict get {b 2 o 8 d 10 h 16} [string tolower $base]]
    set value 0
    foreach digit [split $digits ""] {
        set digit_value [scan $digit %x]
        if {$digit_value >= $radix} {
            fail "line $line: bad digit in constant $word"
        }
        set value [expr {$value * $radix + $digit_value}]
    }
    if {$width < 1 || $value >= (1 << $width)} {
        fail "line $line: constant $word does not fit its width"
    }
    set bits {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [list const [expr {($value >> $index) & 1}]]
    }
    return $bits
}

# Net reference, bit select, part select, sized constant or concatenation.
proc parse_expression {} {
    global nets
    set token [take]
    lassign $token kind value line

    if {$kind eq "number"} {
        return [constant_bits $value $line]
    }

    if {$kind eq "symbol" && $value eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[parse_expression]
            if {[at_symbol ,]} {
                take
                continue
            }
            expect_symbol "\}"
            return $bits
        }
    }

    if {$kind ne "id"} {
        fail "line $line: expected a net or constant, found [describe $token]"
    }
    if {![dict exists $nets $value]} {
        fail "line $line: net $value is not declared"
    }
    set range [dict get $nets $value]
    if {![at_symbol "\["]} {
        return [net_bits $value]
    }

    take
    if {$range eq ""} {
        fail "line $line: scalar net $value is indexed"
    }
    set first [expect_integer]
    set last $first
    if {[at_symbol :]} {
        take
        set last [expect_integer]
    }
    expect_symbol "\]"

    lassign $range msb lsb
    set low [expr {min($msb, $lsb)}]
    set high [expr {max($msb, $lsb)}]
    foreach index [list $first $last] {
        if {$index < $low || $index > $high} {
            fail "line $line: index $index is outside $value\[$msb:$lsb\]"
        }
    }
    set step [expr {$first >= $last ? -1 : 1}]
    set bits {}
    for {set index $first} {1} {incr index $step} {
        lappend bits [list $value $index]
        if {$index == $last} {
            break
        }
    }
    return $bits
}

# ============================================================================
# Module body
# ============================================================================

proc parse_module {} {
    global module header_ports directions assigns instances

    set keyword [expect_id "module"]
    if {$keyword ne "module"} {
        fail "line [lindex [peek -1] 2]: expected 'module', found '$keyword'"
    }
    set module [expect_id "module name"]

    if {[at_symbol (]} {
        take
        if {![at_symbol )]} {
            while 1 {
                set token [peek]
                if {[lindex $token 1] in {input output inout}} {
                    fail "line [lindex $token 2]: ANSI port declarations are not supported"
                }
                lappend header_ports [expect_id "port name"]
                if {[at_symbol ,]} {
                    take
                    continue
                }
                break
            }
        }
        expect_symbol )
    }
    expect_symbol ";"

    while 1 {
        set token [peek]
        lassign $token kind value line
        if {$kind ne "id"} {
            fail "line $line: cannot parse statement starting with [describe $token]"
        }

        switch -- $value {
            endmodule {
                take
                return
            }
            input - output - inout - wire {
                take
                if {[lindex [peek] 1] in {wire reg}} {
                    take
                }
                set range [parse_range]
                while 1 {
                    set name [expect_id "net name"]
                    declare $name $range $line
                    if {$value ne "wire"} {
                        if {[dict exists $directions $name]} {
                            fail "line $line: port $name has two directions"
                        }
                        dict set directions $name $value
                    } elseif {[at_symbol =]} {
                        take
                        lappend assigns [list [net_bits $name] [parse_expression] $line]
                    }
                    if {[at_symbol ,]} {
                        take
                        continue
                    }
                    break
                }
                expect_symbol ";"
            }
            assign {
                take
                while 1 {
                    set target [parse_expression]
                    expect_symbol =
                    set source [parse_expression]
                    lappend assigns [list $target $source $line]
                    if {[at_symbol ,]} {
                        take
                        continue
                    }
                    break
                }
                expect_symbol ";"
            }
            default {
                if {$value in {module reg supply0 supply1 tri wand wor always initial
                               generate parameter localparam}} {
                    fail "line $line: '$value' is not part of a flat gate-level netlist"
                }
                parse_instances
            }
        }
    }
}

proc parse_instances {} {
    global instances
    set cell [expect_id "cell name"]
    if {[at_symbol #]} {
        fail "line [lindex [peek] 2]: parameters on cell $cell are not supported"
    }
    while 1 {
        set line [lindex [peek] 2]
        set name [expect_id "instance name"]
        expect_symbol (
        set pins {}
        if {![at_symbol )]} {
            while 1 {
                if {![at_symbol .]} {
                    fail "line [lindex [peek] 2]: instance $name uses positional connections, named ones (.PIN(net)) are needed"
                }
                take
                set pin [expect_id "pin name"]
                expect_symbol (
                set bits {}
                if {![at_symbol )]} {
                    set bits [parse_expression]
                    if {[llength $bits] != 1} {
                        fail "line $line: pin $pin of $name is connected to [llength $bits] bits"
                    }
                }
                expect_symbol )
                lappend pins [list $pin [lindex $bits 0]]
                if {[at_symbol ,]} {
                    take
                    continue
                }
                break
            }
        }
        expect_symbol )
        lappend instances [list $cell $name $pins $line]
        if {[at_symbol ,]} {
            take
            continue
        }
        expect_symbol ";"
        return
    }
}

# ============================================================================
# Shared nets from assigns
# ============================================================================

proc find {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc join_bits {first second} {
    global parent
    set first [find $first]
    set second [find $second]
    if {$first ne $second} {
        dict set parent $second $first
    }
}

# ============================================================================
# SPICE names
# ============================================================================
# ngspice folds case, so every name is checked for uniqueness in lower case.
# Nodes and devices are kept apart.

proc claim {space name} {
    global claimed
    set base $name
    set suffix 0
    while {[dict exists $claimed $space [string tolower $name]]} {
        set name ${base}_[incr suffix]
    }
    dict set claimed $space [string tolower $name] 1
    return $name
}

proc spice_name {text} {
    set name [regsub -all {[^A-Za-z0-9_\[\]]} $text _]
    return [expr {$name eq "" ? "_" : $name}]
}

# ============================================================================
# Main
# ============================================================================

if {$argc != 3} {
    puts stderr "usage: tclsh tools/verilog_spice.tcl NETLIST.v CELLS.spice OUT.sp"
    exit 1
}
lassign $argv netlist_path cells_path out_path

set cells [read_cells $cells_path]

set tokens       [tokenize [read_text $netlist_path]]
set position     0
set nets         [dict create]
set bit_order    [dict create]
set directions   [dict create]
set header_ports {}
set assigns      {}
set instances    {}

parse_module
if {[lindex [peek] 0] ne "end"} {
    fail "line [lindex [peek] 2]: only one flat module is expected, found [describe [peek]] after endmodule"
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set claimed [dict create]
foreach name {vdd vss 0 gnd} {
    claim node $name
}

foreach port $header_ports {
    if {![dict exists $directions $port]} {
        fail "port count mismatch: $port is in the port list of $module but has no direction"
    }
}
dict for {port direction} $directions {
    if {$port ni $header_ports} {
        fail "port count mismatch: $direction $port is not in the port list of $module"
    }
}

# Bus bits go onto the .subckt line in rising index order.
set port_bits {}
foreach port $header_ports {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
        fail "port name $port cannot be used as a SPICE node"
    }
    if {[dict exists $claimed node [string tolower $port]]} {
        fail "port $port is listed twice or clashes with a supply name in SPICE"
    }
    claim node $port
    set bits [net_bits $port]
    if {[dict get $nets $port] ne ""} {
        set bits [lsort -integer -index 1 $bits]
        foreach bit $bits {
            claim node [bit_label $bit]
        }
    }
    lappend port_bits {*}$bits
}

# ----------------------------------------------------------------------------
# Merge assigned nets
# ----------------------------------------------------------------------------
set parent [dict create]
foreach assign $assigns {
    lassign $assign target source line
    if {[llength $target] != [llength $source]} {
        fail "line $line: assign of [llength $source] bits to [llength $target] bits"
    }
    foreach bit $target {
        if {[lindex $bit 0] eq "const"} {
            fail "line $line: assign to a constant"
        }
    }
    foreach left $target right $source {
        join_bits $left $right
    }
}

# Members of each class, in declaration order, rails first.
set members [dict create]
set rail_bits [list {const 0} {const 1}]
set all_bits [concat $rail_bits [dict keys $bit_order]]
foreach bit $all_bits {
    dict lappend members [find $bit] $bit
}

set node_of [dict create]
set shorts {}
dict for {root group} $members {
    set rails {}
    set ports {}
    foreach bit $group {
        if {$bit in $rail_bits} {
            lappend rails $bit
        } elseif {$bit in $port_bits} {
            lappend ports $bit
        }
    }
    if {[llength $rails] > 1} {
        set labels {}
        foreach bit $group {
            if {$bit ni $rail_bits} {
                lappend labels [bit_label $bit]
            }
        }
        fail "assigns short vdd to vss through [join $labels {, }]"
    }

    if {[llength $rails] == 1} {
        set node [expr {[lindex $rails 0 1] ? "vdd" : "vss"}]
        set tied $ports
    } elseif {[llength $ports] > 0} {
        set node [bit_label [lindex $ports 0]]
        set tied [lrange $ports 1 end]
    } else {
        set node [claim node [spice_name [bit_label [lindex $group 0]]]]
        set tied {}
    }

    # Two ports or a port and a rail on one net cannot share a node name on
    # the .subckt line, so they are joined by a 0 V source.
    foreach port $tied {
        lappend shorts [list [bit_label $port] $node]
    }
    foreach bit $group {
        dict set node_of $bit $node
    }
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
set x_lines {}
set cell_count [dict create]
foreach instance $instances {
    lassign $instance cell name pins line
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        fail "line $line: cell $cell of instance $name is not in $cells_path"
    }
    lassign [dict get $cells $key] spice_cell spice_pins

    set connections [dict create]
    foreach pair $pins {
        lassign $pair pin bit
        set match [lsearch -exact -nocase $spice_pins $pin]
        if {$match < 0} {
            fail "line $line: cell $cell has no pin $pin (instance $name)"
        }
        set pin [lindex $spice_pins $match]
        if {[string toupper $pin] in {VDD VSS}} {
            fail "line $line: power pin $pin of $name is tied by this script and must not be connected"
        }
        if {[dict exists $connections $pin]} {
            fail "line $line: pin $pin of $name is connected twice"
        }
        dict set connections $pin $bit
    }

    set signal_pins {}
    foreach pin $spice_pins {
        if {[string toupper $pin] ni {VDD VSS}} {
            lappend signal_pins $pin
        }
    }
    if {[dict size $connections] != [llength $signal_pins]} {
        set missing {}
        foreach pin $signal_pins {
            if {![dict exists $connections $pin]} {
                lappend missing $pin
            }
        }
        fail "line $line: port count mismatch on instance $name of $cell,\
              [dict size $connections] of [llength $signal_pins] pins connected,\
              missing [join $missing {, }]"
    }

    # An empty connection such as .Q_N() gets a node of its own.
    set nodes {}
    foreach pin $spice_pins {
        switch -- [string toupper $pin] {
            VDD     { lappend nodes vdd }
            VSS     { lappend nodes vss }
            default {
                set bit [dict get $connections $pin]
                if {$bit eq ""} {
                    lappend nodes [claim node [spice_name ${name}_${pin}_open]]
                } else {
                    lappend nodes [dict get $node_of $bit]
                }
            }
        }
    }
    lappend x_lines "[claim device X[spice_name $name]] [join $nodes] $spice_cell"
    dict incr cell_count $spice_cell
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
set subckt ${module}_cells
set rule "* [string repeat = 76]"
set out {}
lappend out $rule
lappend out "* [file tail $out_path]  generated by tools/verilog_spice.tcl from $netlist_path"
lappend out $rule
lappend out "* Cell subcircuits come from [file tail $cells_path], included by the deck."
lappend out "* [llength $instances] cells"
foreach cell [lsort [dict keys $cell_count]] {
    lappend out [format "*   %-20s %4d" $cell [dict get $cell_count $cell]]
}
lappend out ""

set header ".subckt $subckt"
foreach node [concat [lmap bit $port_bits {bit_label $bit}] vdd vss] {
    if {[string length "$header $node"] > 78} {
        lappend out $header
        set header "+"
    }
    append header " $node"
}
lappend out $header
foreach x_line $x_lines {
    lappend out $x_line
}
set index 0
foreach short $shorts {
    lappend out "[claim device Vshort[incr index]] [join $short] 0"
}
lappend out ".ends $subckt"

set temporary $out_path.tmp
if {[catch {
    set handle [open $temporary w]
    puts $handle [join $out \n]
    close $handle
    file rename -force $temporary $out_path
} message]} {
    fail "cannot write $out_path: $message"
}
