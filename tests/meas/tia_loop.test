# ------------------------------------------------------------------
# tia_loop.test   TIA loop margin and overshoot on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas tia_loop.tcl]
set cases [file join $root tests cases tia_loop]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
test tia_loop-known "margins, unity frequencies and open-loop gain" -body {
    set loops [tia_loop::loops $cases/known.txt]
    set parked [dict get $loops parked]
    set running [dict get $loops running]
    list [near [dict get $parked phase_margin_deg] 74.12 0.1] \
         [near [expr {[dict get $parked unity_hz] / 1e6}] 86.47 0.5] \
         [near [dict get $running phase_margin_deg] 88.70 0.1] \
         [near [expr {[dict get $running unity_hz] / 1e6}] 13.48 0.1] \
         [near [dict get $parked open_loop_db] 49.54 0.05] \
         [near [dict get $parked open_loop_2mhz_db] 32.97 0.05] \
         [near [dict get $running dc_gain_db] 33.06 0.05]
} -result {1 1 1 1 1 1 1}

test tia_loop-worst-parked "the parked margin is the worse one" -body {
    set figures [tia_loop::measure $cases/known.txt $cases/step.txt]
    near [dict get $figures phase_margin_deg] 74.12 0.3
} -result 1

test tia_loop-worst-running "returns exchanged, the running margin is the worse one" -body {
    set figures [tia_loop::measure $cases/swapped.txt $cases/step.txt]
    list [near [dict get $figures phase_margin_deg] 74.12 0.1] \
         [near [dict get $figures phase_margin_running_deg] 74.12 0.1] \
         [near [dict get $figures phase_margin_parked_deg] 88.70 0.1]
} -result {1 1 1}

test tia_loop-positive "a loop positive at low frequency fails" -body {
    tia_loop::loops $cases/positive.txt
} -returnCodes error -match glob -result "*positive feedback*"

# ------------------------------------------------------------------
# Step
# ------------------------------------------------------------------
test tia_loop-overshoot "second-order step with damping 0.5" -body {
    near [tia_loop::overshoot $cases/step.txt] 16.30 0.2
} -result 1

test tia_loop-flat "an output that does not move fails" -body {
    tia_loop::overshoot $cases/flat.txt
} -returnCodes error -match glob -result "*did not reach*"

test tia_loop-latched "a loop measured about a latched state fails" -body {
    tia_loop::measure $cases/known.txt $cases/latched.txt
} -returnCodes error -match glob -result "*not near 0.7 V*"

# ------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------
test tia_loop-missing "a missing record fails" -body {
    tia_loop::loops $cases/absent.txt
} -returnCodes error -match glob -result "*missing*"

test tia_loop-garbled "a truncated record fails" -setup {
    set handle [open $cases/known.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    set broken [makeFile [join [list [lindex $lines 0] [lindex $lines 1] [string range [lindex $lines 2] 0 40]] "\n"] garbled.txt]
} -body {
    tia_loop::loops $broken
} -returnCodes error -match glob -result "*truncated or garbled*"

test tia_loop-no-column "a record without the running case fails" -setup {
    set broken [makeFile " frequency forward_parked forward_parked\n 1e3 1 0\n 1e4 1 0" partial.txt]
} -body {
    tia_loop::loops $broken
} -returnCodes error -match glob -result "*no column*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
