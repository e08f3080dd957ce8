# ------------------------------------------------------------------
# gain.test   conversion gain and I/Q phase on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas gain.tcl]
set cases [file join $root tests cases gain]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test gain-known "gains of a known tone, tight enough to catch a factor of 2" -body {
    set figures [gain::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures gain_i_db] 19.0 0.05] [near [dict get $figures gain_q_db] 18.0 0.05]
} -result {1 1}

test gain-worse-q "the gain is the worse of I and Q, here Q" -body {
    set figures [gain::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures conv_gain_db] 18.0 0.05
} -result 1

test gain-worse-i "the gain is the worse of I and Q, here I" -body {
    set figures [gain::measure $cases/low_i.txt $cases/stimulus.txt]
    list [near [dict get $figures conv_gain_db] 17.0 0.05] [near [dict get $figures gain_q_db] 18.0 0.05]
} -result {1 1}

test gain-quadrature "Q leading I by 90 degrees is no phase error" -body {
    set figures [gain::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures iq_phase_error_deg] 0.0 0.05
} -result 1

test gain-phase "Q leading by 91.5 degrees reads 1.5" -body {
    set figures [gain::measure $cases/phase.txt $cases/stimulus.txt]
    near [dict get $figures iq_phase_error_deg] 1.5 0.05
} -result 1

test gain-drift "a ramp under the tone leaves the gains as they are" -body {
    set figures [gain::measure $cases/drift.txt $cases/stimulus.txt]
    list [near [dict get $figures gain_i_db] 19.0 0.05] [near [dict get $figures gain_q_db] 18.0 0.05] \
         [near [dict get $figures iq_phase_error_deg] 0.0 0.05]
} -result {1 1 1}

test gain-dc "DC terms of +5 and -3 mV under the tones, the larger is 5 mV" -body {
    set figures [gain::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures dc_i_mv] 5.0 0.05] [near [dict get $figures dc_q_mv] -3.0 0.05] \
         [near [dict get $figures dc_term_mv] 5.0 0.05]
} -result {1 1 1}

test gain-dc-ramp "a ramp under the tone reads its value at the window's centre" -body {
    set figures [gain::measure $cases/drift.txt $cases/stimulus.txt]
    list [near [dict get $figures dc_i_mv] 125.0 0.05] [near [dict get $figures dc_q_mv] -125.0 0.05]
} -result {1 1}

test gain-ramp "a ramp with no tone fails" -body {
    gain::measure $cases/ramp.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*I output holds no clean tone*"

test gain-same "Q equal to I fails" -body {
    gain::measure $cases/same.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*Q leads I by 0.0 degrees*"

test gain-swapped "swapped I and Q fail" -body {
    gain::measure $cases/swapped.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*Q leads I by -90.0 degrees*"

test gain-power "the awake macro's power, 6.8 mA from 1.8 V, and the LO in MHz" -body {
    set figures [gain::run_figures $cases/awake_stimulus.txt]
    list [near [dict get $figures active_mw] 12.24 1e-9] [near [dict get $figures lo_mhz] 433.92 1e-9]
} -result {1 1}

test gain-power-asleep "a supply that sources no current fails" -body {
    gain::run_figures $cases/asleep_stimulus.txt
} -returnCodes error -match glob -result "*not awake*"

test gain-power-missing "a stimulus without the supply current fails" -body {
    gain::run_figures $cases/stimulus.txt
} -returnCodes error -match glob -result "*supply*"

test gain-missing "a missing record fails" -body {
    gain::measure $cases/absent.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*missing*"

test gain-truncated "a record cut off in a line fails" -setup {
    set copy [makeFile {} truncated.txt]
    set handle [open $cases/known.txt r]
    set text [read $handle]
    close $handle
    set handle [open $copy w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2 + 7}]]
    close $handle
} -body {
    gain::measure $copy $cases/stimulus.txt
} -returnCodes error -match glob -result "*truncated or garbled*"

test gain-no-stimulus "a stimulus file without the amplitude fails" -setup {
    set copy [makeFile "if_frequency 2e6\nwindow_start 400e-9\nwindow_stop 900e-9" partial.txt]
} -body {
    gain::measure $cases/known.txt $copy
} -returnCodes error -match glob -result "*source_amplitude*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
