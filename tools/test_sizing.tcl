#!/usr/bin/env tclsh
# ============================================================================
# test_sizing.tcl  tests of the square-law sizing procs
# ============================================================================

package require tcltest
namespace import ::tcltest::test

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

proc microns {metres} {
    return [format %.4f [expr {$metres * 1e6}]]
}

# Error message of a script that must fail, or a marker when it did not.
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted: $message"
}

# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

test ratio-1 {100 uA/V^2, 10 uA and 0.2 mA/V give W/L of 20} {
    format %.6f [sizing::ratio 100e-6 10e-6 0.2e-3]
} 20.000000

test width-1 {W/L of 20 at L 0.15 um is 3.0 um} {
    microns [sizing::width sg13_lv_nmos 20 0.15e-6]
} 3.0000

test width-2 {the ratio result carried to a width} {
    microns [sizing::width sg13_lv_nmos [sizing::ratio 100e-6 10e-6 0.2e-3] 0.15e-6]
} 3.0000

test width-3 {W/L at the hv nmos minimum length} {
    microns [sizing::width sg13_hv_nmos 10 0.45e-6]
} 4.5000

test fit-1 {uCox and Vth recovered from exact square-law points} {
    set voltages {0.9 0.95 1.0 1.05 1.1}
    set currents {}
    foreach voltage $voltages {
        lappend currents [expr {0.5 * 100e-6 * 10 * ($voltage - 0.5) ** 2}]
    }
    lassign [sizing::fit_square_law $voltages $currents 10] ucox vth
    list [format %.3f [expr {$ucox * 1e6}]] [format %.4f $vth]
} {100.000 0.5000}

# ----------------------------------------------------------------------------
# Grid rounding
# ----------------------------------------------------------------------------

test grid-1 {1 pm below a grid point rounds up onto it} {
    microns [sizing::width sg13_lv_nmos [expr {(3.0e-6 - 1e-12) / 0.15e-6}] 0.15e-6]
} 3.0000

test grid-2 {1 pm above a grid point rounds up to the next one} {
    microns [sizing::width sg13_lv_nmos [expr {(3.0e-6 + 1e-12) / 0.15e-6}] 0.15e-6]
} 3.0050

test grid-3 {mid-step width rounds up} {
    microns [sizing::width sg13_lv_nmos [expr {3.0021e-6 / 0.15e-6}] 0.15e-6]
} 3.0050

test grid-4 {each of two fingers is placed on the grid} {
    microns [sizing::width sg13_hv_nmos [expr {3.001e-6 / 0.45e-6}] 0.45e-6 2]
} 3.0100

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

test refuse-1 {uCox that is not a number} {
    refusal {sizing::ratio abc 10e-6 0.2e-3}
} {uCox: 'abc' is not a number}

test refuse-2 {current with trailing text} {
    refusal {sizing::ratio 100e-6 10e-6x 0.2e-3}
} {current: '10e-6x' is not a number}

test refuse-3 {empty gm} {
    refusal {sizing::ratio 100e-6 10e-6 {}}
} {gm: '' is not a number}

test refuse-4 {hexadecimal is not taken as a number} {
    refusal {sizing::ratio 0x10 10e-6 0.2e-3}
} {uCox: '0x10' is not a number}

test refuse-5 {zero current} {
    refusal {sizing::ratio 100e-6 0 0.2e-3}
} {current: 0 is not above zero}

test refuse-6 {negative current} {
    refusal {sizing::ratio 100e-6 -10e-6 0.2e-3}
} {current: -10e-6 is not above zero}

test refuse-7 {zero uCox} {
    refusal {sizing::ratio 0.0 10e-6 0.2e-3}
} {uCox: 0.0 is not above zero}

test refuse-8 {negative uCox} {
    refusal {sizing::ratio -100e-6 10e-6 0.2e-3}
} {uCox: -100e-6 is not above zero}

test refuse-9 {zero gm} {
    refusal {sizing::ratio 100e-6 10e-6 0}
} {gm: 0 is not above zero}

test refuse-10 {negative gm} {
    refusal {sizing::ratio 100e-6 10e-6 -0.2e-3}
} {gm: -0.2e-3 is not above zero}

test refuse-11 {NaN} {
    refusal {sizing::ratio NaN 10e-6 0.2e-3}
} {uCox: 'NaN' is not a finite number}

test refuse-12 {Inf} {
    refusal {sizing::ratio 100e-6 Inf 0.2e-3}
} {current: 'Inf' is not a finite number}

test refuse-13 {negative Inf} {
    refusal {sizing::ratio 100e-6 10e-6 -inf}
} {gm: '-inf' is not a finite number}

test refuse-14 {overflow to Inf} {
    refusal {sizing::ratio 100e-6 1e999 0.2e-3}
} {current: '1e999' is not a finite number}

test refuse-15 {L below the hv nmos minimum} {
    refusal {sizing::width sg13_hv_nmos 20 0.15e-6}
} {length: 0.150 um is below the 0.45 um minimum of sg13_hv_nmos}

test refuse-16 {L below the hv pmos minimum} {
    refusal {sizing::width sg13_hv_pmos 20 0.35e-6}
} {length: 0.350 um is below the 0.40 um minimum of sg13_hv_pmos}

test refuse-17 {L below the lv minimum} {
    refusal {sizing::width sg13_lv_pmos 20 0.12e-6}
} {length: 0.120 um is below the 0.13 um minimum of sg13_lv_pmos}

test refuse-18 {unknown device} {
    refusal {sizing::width sg13_xx_nmos 20 0.45e-6}
} {device: unknown 'sg13_xx_nmos', expected one of: sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos}

test refuse-19 {zero W/L} {
    refusal {sizing::width sg13_hv_nmos 0 0.45e-6}
} {W/L: 0 is not above zero}

test refuse-20 {NaN length} {
    refusal {sizing::width sg13_hv_nmos 20 nan}
} {length: 'nan' is not a finite number}

test refuse-21 {finger count of zero} {
    refusal {sizing::width sg13_hv_nmos 20 0.45e-6 0}
} {fingers: '0' is not a whole number of at least 1}

test refuse-22 {fractional finger count} {
    refusal {sizing::width sg13_hv_nmos 20 0.45e-6 1.5}
} {fingers: '1.5' is not a whole number of at least 1}

test refuse-23 {fit where sqrt(Id) falls with Vgs} {
    refusal {sizing::fit_square_law {1.0 1.1 1.2} {3e-4 2e-4 1e-4} 10}
} {fit: sqrt(Id) does not rise with Vgs}

test refuse-24 {fit on two points} {
    refusal {sizing::fit_square_law {1.0 1.1} {1e-4 2e-4} 10}
} {fit: needs at least three voltage and current pairs}

test refuse-25 {saturation current of a device that is off} {
    refusal {sizing::saturation_current 100e-6 10 -0.1}
} {overdrive: -0.100 V leaves the device off}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

# cleanupTests clears the counts, so they are read before it runs.
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
