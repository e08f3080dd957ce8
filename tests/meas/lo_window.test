# ------------------------------------------------------------------
# lo_window.test   LO gate windows, overlap and I/Q skew on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas lo_window.tcl]
set cases [file join $root tests cases lo_window]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
test lo_window-known "gates high 46% leave 21% windows and a 92 ps gap" -body {
    set figures [lo_window::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures window_pct] 21.0 0.1] \
         [near [dict get $figures overlap_ps] -92.18 1.0] \
         [near [dict get $figures gate_high_pct] 46.0 0.1]
} -result {1 1 1}

test lo_window-late "long g90: worst window at I-, worst overlap into Q-" -body {
    set figures [lo_window::measure $cases/late.txt $cases/stimulus.txt]
    list [near [dict get $figures window_pct] 29.0 0.1] \
         [near [dict get $figures overlap_ps] 92.18 1.0] \
         [near [dict get $figures gate_high_pct] 54.0 0.1]
} -result {1 1 1}

test lo_window-early "long g270: the same worst figures, found earlier in the period" -body {
    set figures [lo_window::measure $cases/early.txt $cases/stimulus.txt]
    list [near [dict get $figures window_pct] 29.0 0.1] \
         [near [dict get $figures overlap_ps] 92.18 1.0]
} -result {1 1}

test lo_window-centred "gates of equal width leave no I/Q skew" -body {
    set figures [lo_window::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures iq_skew_ps] 0.0 0.5
} -result 1

test lo_window-q-late "0 and 180 gates longer than 90 and 270: Q late by 0.01 T" -body {
    set figures [lo_window::measure $cases/q_late.txt $cases/stimulus.txt]
    near [dict get $figures iq_skew_ps] 23.05 0.5
} -result 1

test lo_window-q-early "0 and 180 gates shorter than 90 and 270: Q early by 0.01 T" -body {
    set figures [lo_window::measure $cases/q_early.txt $cases/stimulus.txt]
    near [dict get $figures iq_skew_ps] -23.05 0.5
} -result 1

test lo_window-mixed-late "skew +23.05 then -11.52 ps by turns: the larger kept with its sign" -body {
    set figures [lo_window::measure $cases/mixed_late.txt $cases/stimulus.txt]
    near [dict get $figures iq_skew_ps] 23.05 0.5
} -result 1

test lo_window-mixed-early "skew +5.76 then -23.05 ps by turns: the larger kept with its sign" -body {
    set figures [lo_window::measure $cases/mixed_early.txt $cases/stimulus.txt]
    near [dict get $figures iq_skew_ps] -23.05 0.5
} -result 1

test lo_window-reversed "phases turning the wrong way fail" -body {
    lo_window::measure $cases/reversed.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*expected*"

# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------
test lo_window-missing "a missing record fails" -body {
    lo_window::measure $cases/absent.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*missing*"

test lo_window-no-threshold "a stimulus without the threshold fails" -setup {
    set broken [makeFile "lo_frequency 433.92e6" no_threshold.txt]
} -body {
    lo_window::measure $cases/known.txt $broken
} -returnCodes error -match glob -result "*no 'threshold'*"

test lo_window-no-column "a record without g180 fails" -setup {
    set broken [makeFile " time g0 g90 g270\n 0 0 0 0\n 1e-9 1 1 1" partial.txt]
} -body {
    lo_window::measure $broken $cases/stimulus.txt
} -returnCodes error -match glob -result "*no column 'g180'*"

test lo_window-stuck "a gate that never crosses the threshold fails" -setup {
    set handle [open $cases/known.txt r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set stuck [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign $line time g0 g90 g180 g270
        lappend stuck " $time $g0 0.0 $g180 $g270"
    }
    set broken [makeFile [join $stuck "\n"] stuck.txt]
} -body {
    lo_window::measure $broken $cases/stimulus.txt
} -returnCodes error -match glob -result "*gate g90*"

test lo_window-no-run "windows with no whole I+ to Q- run leave no skew" -body {
    lo_window::iq_skew {{0 1e-10 qp} {6e-10 7e-10 in} {1.2e-9 1.3e-9 qn} {1.8e-9 1.9e-9 ip}} 2.3e-9
} -returnCodes error -match glob -result "*no whole run*"

test lo_window-garbled "a truncated record fails" -setup {
    set handle [open $cases/known.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    set broken [makeFile [join [list [lindex $lines 0] [lindex $lines 1] [string range [lindex $lines 2] 0 30]] "\n"] garbled.txt]
} -body {
    lo_window::measure $broken $cases/stimulus.txt
} -returnCodes error -match glob -result "*truncated or garbled*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
