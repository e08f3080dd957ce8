# ------------------------------------------------------------------
# trim.test   wake-up, offsets and codes on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas trim_lo.tcl]
set cases [file join $root tests cases trim]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc known {name} {
    dict get [trim::measure $::cases/known.txt $::cases/stimulus.txt] $name
}

test trim-wakeup "pd falling to ready rising" -body {
    near [known wakeup_us] 2.2 0.001
} -result 1

test trim-before "offset before trim, Q the worse" -body {
    list [near [known offset_before_i_mv] -21.3 0.01] [near [known offset_before_q_mv] 23.7 0.01] \
         [near [known offset_before_mv] 23.7 0.01]
} -result {1 1 1}

test trim-after "offset after ready, not with the half LSB before it, Q the worse" -body {
    list [near [known offset_after_i_mv] -0.3 0.01] [near [known offset_after_q_mv] 0.7 0.01] \
         [near [known offset_after_mv] 0.7 0.01]
} -result {1 1 1}

test trim-i-worse "offsets where I is the worse, the other order" -body {
    set figures [trim::measure $cases/i_worse.txt $cases/stimulus.txt]
    list [near [dict get $figures offset_before_mv] 41.3 0.01] [near [dict get $figures offset_after_mv] 0.3 0.01] \
         [dict get $figures code_i] [dict get $figures code_q]
} -result {1 1 52 2}

test trim-codes "codes read from the bits" -body {
    list [known code_i] [known code_q]
} -result {10 43}

test trim-lsb "LSB from the first trial, each phase read on its own edge" -body {
    list [near [known lsb_i_mv] 2.0 0.001] [near [known lsb_q_mv] 2.0 0.001] [near [known step_error_lsb] 0.0 0.01]
} -result {1 1 1}

test trim-trials "every trial read before its rising cmp_clk edge" -body {
    set columns [record::load $cases/known.txt]
    set times [record::column $columns time]
    set edges [trim::decisions $columns 1.8 [signal::crossing $times [record::column $columns cmp_clk] 0.9 rise]]
    set levels {}
    foreach edge [lrange $edges 1 end] {
        lappend levels [format %.1f [lindex [trim::offsets $columns [expr {$edge - 30e-9}] [expr {$edge - 2e-9}]] 0]]
    }
    set levels
} -result {10.7 -5.3 2.7 -1.3 0.7}

test trim-dead-bit "an output that misses the step of its code fails" -body {
    trim::measure $cases/dead_bit.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*code 001010 should take -21.30 mV to -0.30 mV*ends at -16.30 mV*"

test trim-flat "a flat record fails on the common mode" -body {
    trim::measure $cases/flat.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*common mode 0.000 V is outside*"

test trim-railed "outputs latched at a rail fail on the common mode" -body {
    trim::measure $cases/railed.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*common mode 1.800 V is outside*"

test trim-missing-code "a missing code bit fails" -body {
    trim::measure $cases/no_code.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*no column 'tq3'*"

test trim-undecided-code "a code bit between the rails fails" -body {
    trim::measure $cases/undecided.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*ti2 ends at 0.900 V*"

test trim-missing "a missing record fails" -body {
    trim::measure $cases/absent.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*missing*"

test trim-garbled "a record with a word among the numbers fails" -setup {
    set handle [open $cases/known.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    lset lines 20 [string map {e-0 x-0} [lindex $lines 20]]
    set copy [makeFile [join $lines "\n"] garbled.txt]
} -body {
    trim::measure $copy $cases/stimulus.txt
} -returnCodes error -match glob -result "*line 21*not a number*"

test trim-lo-known "offset with the LO running, averaged over whole periods" -body {
    set figures [trim_lo::measure $cases/lo_known.txt $cases/lo_stimulus.txt]
    list [near [dict get $figures offset_i_mv] 3.0 0.05] [near [dict get $figures offset_q_mv] -4.0 0.05] \
         [near [dict get $figures offset_mv] 4.0 0.05]
} -result {1 1 1}

test trim-lo-early "an LO started before ready fails" -body {
    trim_lo::measure $cases/lo_early.txt $cases/lo_stimulus.txt
} -returnCodes error -match glob -result "*after the LO started*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
