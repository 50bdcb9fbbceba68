# ============================================================================
# command_bench.tcl  shared set-up of the command benches
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in the run folder. A run that stops early or leaves no waveform
# fails the bench.
proc simulate {folder deck data} {
    file delete -force [file join $folder $data]
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec ngspice -b [file join $folder $deck] >$log 2>@1} message]} {
        error "ngspice on $deck failed: $message (see $log)"
    }
    if {![file exists [file join $folder $data]]} {
        error "ngspice on $deck wrote no $data (see $log)"
    }
    return [measure::read_waves [file join $folder $data]]
}
