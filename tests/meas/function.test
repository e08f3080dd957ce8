# ------------------------------------------------------------------
# function.test   whole-macro figures on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas function.tcl]
set cases [file join $root tests cases function]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test function-gain "gains after ready, tight enough to catch a factor of 2" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures gain_i_db] 19.0 0.05] [near [dict get $figures gain_q_db] 18.0 0.05] \
         [near [dict get $figures iq_phase_error_deg] 0.0 0.1]
} -result {1 1 1}

test function-gain-worse-q "the gain is the worse of I and Q, here Q" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures conv_gain_db] 18.0 0.05
} -result 1

test function-gain-worse-i "the gain is the worse of I and Q, here I" -body {
    set figures [function::measure $cases/low_i.txt $cases/stimulus.txt]
    near [dict get $figures conv_gain_db] 17.0 0.05
} -result 1

test function-ramp "a ramp with no tone fails" -body {
    function::measure $cases/ramp.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*I output holds no clean tone*"

test function-same "Q equal to I fails" -body {
    function::measure $cases/same.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*Q leads I by 0.0 degrees*"

test function-swapped "swapped I and Q fail" -body {
    function::measure $cases/swapped.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*Q leads I by -90.0 degrees*"

test function-power-wakeup "active power and wake-up" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures active_mw] 10.2 1e-6] [near [dict get $figures wakeup_us] 2.125 0.002]
} -result {1 1}

test function-hold-q-worse "hold-step offsets, Q the worse" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    list [near [dict get $figures hold_offset_i_mv] 4.0 0.01] [near [dict get $figures hold_offset_mv] 6.0 0.01]
} -result {1 1}

test function-hold-i-worse "hold-step offsets, I the worse" -body {
    set figures [function::measure $cases/unsettled.txt $cases/stimulus.txt]
    near [dict get $figures hold_offset_mv] 7.0 0.01
} -result 1

test function-settled "a settled output has no error at ready" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures ready_error_mv] 0.0 0.1
} -result 1

test function-unsettled "a 20 mV tail reads 5.73 mV at ready" -body {
    set figures [function::measure $cases/unsettled.txt $cases/stimulus.txt]
    list [near [dict get $figures ready_error_i_mv] 5.73 0.1] [near [dict get $figures ready_error_mv] 5.73 0.1]
} -result {1 1}

test function-unsettled-q "the worse of I and Q at ready when Q is the worse" -body {
    set figures [function::measure $cases/late_q.txt $cases/stimulus.txt]
    list [near [dict get $figures ready_error_i_mv] 0.0 0.1] [near [dict get $figures ready_error_mv] 2.87 0.1]
} -result {1 1}

test function-ripple "an LO ripple on a settled output is no error at ready" -body {
    set figures [function::measure $cases/ripple.txt $cases/stimulus_ripple.txt]
    list [near [dict get $figures ready_error_mv] 0.0 0.1] [near [dict get $figures ripple_rms_mv] 19.04 0.2] \
         [near [dict get $figures gain_i_db] 19.0 0.05]
} -result {1 1 1}

test function-ripple-free "a record with no ripple reads none" -body {
    set figures [function::measure $cases/known.txt $cases/stimulus.txt]
    near [dict get $figures ripple_rms_mv] 0.0 0.05
} -result 1

test function-no-lo "a stimulus without the LO frequency fails" -setup {
    set stimulus [makeFile [regsub -line {^lo_frequency[^\n]*\n} [viewFile $cases/stimulus.txt] {}] no_lo.txt]
} -body {
    function::measure $cases/known.txt $stimulus
} -returnCodes error -match glob -result "*lo_frequency*"

test function-hold-bench "the hold bench's offsets, Q the worse" -body {
    set figures [function::measure_hold $cases/known.txt $cases/stimulus_hold.txt]
    list [near [dict get $figures hold_offset_i_mv] 4.0 0.01] [near [dict get $figures hold_offset_q_mv] -6.0 0.01] \
         [near [dict get $figures hold_offset_mv] 6.0 0.01]
} -result {1 1 1}

test function-hold-bench-i "the hold bench's offsets, I the worse" -body {
    set figures [function::measure_hold $cases/unsettled.txt $cases/stimulus_hold.txt]
    near [dict get $figures hold_offset_mv] 7.0 0.01
} -result 1

test function-hold-short "a hold record that ends before the LO is released fails" -setup {
    set copy [makeFile {} short_hold.txt]
    set handle [open $copy w]
    foreach line [split [string trim [viewFile $cases/known.txt]] "\n"] {
        set time [lindex [regexp -all -inline {\S+} $line] 0]
        if {[string is double -strict $time] && $time > 2.1e-6} {
            break
        }
        puts $handle $line
    }
    close $handle
} -body {
    function::measure_hold $copy $cases/stimulus_hold.txt
} -returnCodes error -match glob -result "*never crosses*"

test function-early-window "a window starting too soon after ready fails" -setup {
    set stimulus [makeFile [string map {3.1e-6 2.4e-6} [viewFile $cases/stimulus.txt]] early.txt]
} -body {
    function::measure $cases/known.txt $stimulus
} -returnCodes error -match glob -result "*at least 200 ns*"

test function-missing "a missing record fails" -body {
    function::measure $cases/absent.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*missing*"

test function-missing-column "a record without the Q output fails" -setup {
    set copy [makeFile {} no_q.txt]
    set handle [open $copy w]
    foreach line [split [string trim [viewFile $cases/known.txt]] "\n"] {
        puts $handle [join [lreplace [regexp -all -inline {\S+} $line] 2 2] " "]
    }
    close $handle
} -body {
    function::measure $copy $cases/stimulus.txt
} -returnCodes error -match glob -result "*no column 'out_q'*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
