# ------------------------------------------------------------------
# cm_loop.test   common-mode loop, kick and wake-up on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas cm_loop.tcl]
set cases [file join $root tests cases cm_loop]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
test cm_loop-known "shared loop of the sense and Rf loops" -body {
    set figures [cm_loop::loops $cases/loop_known.txt]
    list [dict get $figures loop_gain_sign] \
         [near [dict get $figures loop_gain_parked_db] 59.73 0.05] \
         [near [dict get $figures phase_margin_parked_deg] 65.37 0.1] \
         [near [dict get $figures unity_parked_mhz] 88.68 0.5] \
         [near [dict get $figures loop_gain_running_db] 48.63 0.05] \
         [near [dict get $figures phase_margin_running_deg] 81.74 0.1] \
         [near [dict get $figures unity_running_mhz] 26.76 0.2] \
         [near [dict get $figures phase_margin_deg] 65.37 0.1]
} -result {-1 1 1 1 1 1 1 1}

test cm_loop-worst-running "cases exchanged, the running margin is the worse one" -body {
    set figures [cm_loop::loops $cases/loop_swapped.txt]
    list [near [dict get $figures phase_margin_deg] 65.37 0.1] \
         [near [dict get $figures phase_margin_running_deg] 65.37 0.1] \
         [near [dict get $figures phase_margin_parked_deg] 81.74 0.1]
} -result {1 1 1}

test cm_loop-sense-alone "the sense loop alone reads positive, the shared loop does not" -body {
    set columns [record::load $cases/loop_known.txt]
    set sense [loop::multiply [loop::complex $columns sense_forward_parked] \
                              [loop::complex $columns sense_return_parked]]
    set minus [list [lmap value [lindex $sense 0] {expr {-$value}}] [lmap value [lindex $sense 1] {expr {-$value}}]]
    list [lindex [cm_loop::dc $minus] 0] [lindex [cm_loop::dc [cm_loop::ratio $columns parked]] 0]
} -result {1 -1}

test cm_loop-positive "a positive shared loop fails, with its sign" -body {
    list [catch {cm_loop::loops $cases/loop_positive.txt} message options] $message \
         [dict get [lindex [dict get $options -errorcode] 2] loop_gain_sign]
} -match glob -result {1 {*parked common-mode loop is positive*} 1}

test cm_loop-unreached "an OTA input that does not follow the outputs fails" -body {
    cm_loop::loops $cases/loop_unreached.txt
} -returnCodes error -match glob -result "*follows the outputs by 0.01 at DC*"

# ------------------------------------------------------------------
# Kick and wake-up
# ------------------------------------------------------------------
test cm_loop-kick "settling and wake-up errors on known waveforms" -body {
    set figures [cm_loop::transients $cases/tran_known.txt]
    list [near [dict get $figures cm_settle_parked_ns] 40.24 0.1] \
         [near [dict get $figures cm_settle_running_ns] 8.05 0.1] \
         [near [dict get $figures cm_settle_ns] 40.24 0.1] \
         [near [dict get $figures cm_kick_parked_mv] 50.0 0.5] \
         [near [dict get $figures wake_cm_error_zero_mv] 4.0 0.1] \
         [near [dict get $figures wake_cm_error_high_mv] -6.0 0.1] \
         [near [dict get $figures wake_cm_error_mv] 6.0 0.1]
} -result {1 1 1 1 1 1 1}

test cm_loop-kick-swapped "cases exchanged, the running kick is the slower one" -body {
    set figures [cm_loop::transients $cases/tran_swapped.txt]
    list [near [dict get $figures cm_settle_ns] 40.24 0.1] \
         [near [dict get $figures cm_settle_running_ns] 40.24 0.1] \
         [near [dict get $figures cm_settle_parked_ns] 8.05 0.1]
} -result {1 1 1}

test cm_loop-stuck "an output at a rail after wake-up fails" -body {
    cm_loop::transients $cases/tran_stuck.txt
} -returnCodes error -match glob -result "*stuck at a rail*"

test cm_loop-small "a kick that does not reach the inputs fails" -body {
    cm_loop::transients $cases/tran_small.txt
} -returnCodes error -match glob -result "*under 25 mV*"

test cm_loop-slow "a kick that never settles fails" -body {
    cm_loop::transients $cases/tran_slow.txt
} -returnCodes error -match glob -result "*end of the record*"

test cm_loop-cold "a wake-up case that starts away from its rail fails" -body {
    cm_loop::transients $cases/tran_cold.txt
} -returnCodes error -match glob -result "*inputs start at*"

# ------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------
test cm_loop-missing "a missing record fails" -body {
    cm_loop::loops $cases/absent.txt
} -returnCodes error -match glob -result "*missing*"

test cm_loop-garbled "a record with a word among the numbers fails" -setup {
    set handle [open $cases/tran_known.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    lset lines 3 [regsub {\S+\s*$} [lindex $lines 3] "garbled "]
    set broken [makeFile [join [lrange $lines 0 20] "\n"] garbled.txt]
} -body {
    cm_loop::transients $broken
} -returnCodes error -match glob -result "*is not a number*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
