# ------------------------------------------------------------------
# comparator.test   comparator offset and kickback on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas comparator.tcl]
set cases [file join $root tests cases comparator]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc offset_mv {name} {
    expr {[comparator::offset [record::load $::cases/$name]] * 1e3}
}

# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------
test comparator-positive "trip point +0.4321 mV" -body {
    near [offset_mv positive.txt] 0.4321 0.01
} -result 1

test comparator-negative "trip point -1.2345 mV keeps its sign" -body {
    near [offset_mv negative.txt] -1.2345 0.01
} -result 1

test comparator-never "a search that never flips fails" -body {
    offset_mv never.txt
} -returnCodes error -match glob -result "*never flipped*"

test comparator-inverted "a 0 above a 1 fails" -body {
    offset_mv inverted.txt
} -returnCodes error -match glob -result "*lies above a 1*"

test comparator-wide "a bracket wider than 0.05 mV fails" -setup {
    set wide [makeFile " round trial decision\n 0 -0.02 0\n 1 0.02 1\n 2 0 1\n 3 -0.01 0" wide.txt]
} -body {
    comparator::offset [record::load $wide]
} -returnCodes error -match glob -result "*wider than*"

test comparator-level "a decision that is not 0 or 1 fails" -setup {
    set level [makeFile " round trial decision\n 0 -0.02 0\n 1 0.02 0.9" level.txt]
} -body {
    comparator::offset [record::load $level]
} -returnCodes error -match glob -result "*neither 0 nor 1*"

# ------------------------------------------------------------------
# Kickback
# ------------------------------------------------------------------
test comparator-kickback "3 mV bump on inp" -body {
    near [expr {[comparator::kickback [record::load $cases/kick.txt]] * 1e3}] 3.0 0.01
} -result 1

# ------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------
proc decision_ns {rise fall} {
    expr {[comparator::decision [record::load $::cases/$rise] [record::load $::cases/$fall]] * 1e9}
}

test comparator-decide-rise "rising decision 8 ns after the second edge" -body {
    near [expr {[comparator::decision_time [record::load $cases/decide_rise.txt] rise] * 1e9}] 8.0 0.05
} -result 1

test comparator-decide-worse-fall "the slower falling decision is the worse" -body {
    near [decision_ns decide_rise.txt decide_fall.txt] 12.0 0.05
} -result 1

test comparator-decide-worse-rise "the slower rising decision is the worse, the other order" -body {
    near [decision_ns slow_rise.txt decide_fall.txt] 16.0 0.05
} -result 1

test comparator-decide-wrong-direction "a falling decision read as rising fails" -body {
    comparator::decision_time [record::load $cases/decide_fall.txt] rise
} -returnCodes error -match glob -result "*opposite decision was not taken*"

test comparator-decide-never "an output that never takes the trial's decision fails" -body {
    decision_ns never_decides.txt decide_fall.txt
} -returnCodes error -match glob -result "*never takes the trial's decision*"

test comparator-decide-held "an output already at the trial's level fails" -body {
    decision_ns held.txt decide_fall.txt
} -returnCodes error -match glob -result "*opposite decision was not taken*"

test comparator-decide-missing "a missing decision record fails" -body {
    decision_ns decide_rise.txt absent.txt
} -returnCodes error -match glob -result "*missing*"

# ------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------
test comparator-missing "a missing record fails" -body {
    offset_mv absent.txt
} -returnCodes error -match glob -result "*missing*"

test comparator-garbled "a truncated record fails" -setup {
    set handle [open $cases/positive.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    set broken [makeFile [join [list {*}[lrange $lines 0 4] [string range [lindex $lines 5] 0 20]] "\n"] garbled.txt]
} -body {
    comparator::offset [record::load $broken]
} -returnCodes error -match glob -result "*truncated or garbled*"

test comparator-no-column "a record without decisions fails" -setup {
    set partial [makeFile " round trial\n 0 -0.02\n 1 0.02" partial.txt]
} -body {
    comparator::offset [record::load $partial]
} -returnCodes error -match glob -result "*no column*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
