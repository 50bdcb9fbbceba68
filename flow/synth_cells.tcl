# ============================================================================
# synth_cells.tcl  ring counter onto sg13g2_stdcell, flat Verilog out
# ============================================================================
# Run from the checkout root: TMPDIR=/tmp yosys -c flow/synth_cells.tcl
# COUNTER_WINDOW sets the window in clk cycles (default 1024, the product's)
# and COUNTER_NETLIST the Verilog written.

yosys -import

set root     [file normalize [file join [file dirname [info script]] ..]]
set rtl      [file join $root rtl ring_counter.sv]
set netlist  [file join $root build ring_counter_cells.v]
set window   1024
if {[info exists ::env(COUNTER_NETLIST)]} {
    set netlist [file normalize $::env(COUNTER_NETLIST)]
}
if {[info exists ::env(COUNTER_WINDOW)]} {
    set window $::env(COUNTER_WINDOW)
    if {![string is integer -strict $window] || $window < 2} {
        puts stderr "synth_cells: COUNTER_WINDOW '$window' is not an integer of 2 or more"
        exit 1
    }
}

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_cells: PDK_ROOT is not set"
    exit 1
}
set cells_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty   [file join $cells_dir lib sg13g2_stdcell_typ_1p20V_25C.lib]

foreach path [list $rtl $liberty] {
    if {![file readable $path]} {
        puts stderr "synth_cells: cannot read $path"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Cells kept out of the mapping
# ----------------------------------------------------------------------------
# Every drive strength above 1 is excluded when the same function exists at
# drive 1, which keeps leakage at its minimum. Delay, fill and decap cells
# are excluded by name.
set handle [open $liberty r]
set library [read $handle]
close $handle

set cell_names {}
foreach {match name} [regexp -all -inline -line \
        {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $library] {
    lappend cell_names $name
}

set dont_use {}
foreach cell $cell_names {
    if {[regexp {^(.+)_([0-9]+)$} $cell -> base drive] && $drive != 1
            && [lsearch -exact $cell_names ${base}_1] >= 0} {
        lappend dont_use $cell
    }
}
foreach pattern {sg13g2_dlygate* sg13g2_decap_* sg13g2_fill_*} {
    lappend dont_use $pattern
}

set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ----------------------------------------------------------------------------
# Elaborate and synthesise
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $rtl -G WINDOW=$window --top ring_counter
hierarchy -check -top ring_counter

# The phase register keeps the binary code of the RTL. One-hot recoding
# would add two flip-flops to the netlist.
synth -flatten -nofsm -top ring_counter

# ----------------------------------------------------------------------------
# Map to the library
# ----------------------------------------------------------------------------
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
check -assert
select -assert-none {t:$*}
select -assert-none {t:* t:sg13g2_* %d}
stat -liberty $liberty

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist

# Every output of the RTL comes from a flip-flop, so an output tied to a
# constant in the netlist means the logic was optimised away.
set handle [open $netlist r]
set text [read $handle]
close $handle
foreach {match lhs rhs} [regexp -all -inline {assign\s+([^=;]+)=\s*([^;]+);} $text] {
    if {[string first ' $rhs] < 0} {
        continue
    }
    set names [regsub -all {\[[^]]*\]} $lhs " "]
    set names [string map [list "{" " " "}" " " "," " " "\\" " "] $names]
    foreach port {code done} {
        if {$port in $names} {
            puts stderr "synth_cells: output $port is tied to a constant"
            exit 1
        }
    }
}
