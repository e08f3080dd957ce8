# ------------------------------------------------------------------
# record.test   record reader and signal helpers
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas record.tcl]

test worst-min-first "lowest value picked when it comes first" -body {
    pick::worst min {parked 52.0 running 47.5}
} -result {running 47.5}

test worst-min-second "lowest value picked when it comes last" -body {
    pick::worst min {parked 47.5 running 52.0}
} -result {parked 47.5}

test worst-max-both-orders "highest value picked in either order" -body {
    list [pick::worst max {i 1.2 q 3.4}] [pick::worst max {i 3.4 q 1.2}]
} -result {{q 3.4} {i 3.4}}

test worst-no-value "a case without a value fails" -body {
    pick::worst min {parked 52.0 running {}}
} -returnCodes error -result "pick: case running has no value"

test crossing-rise-fall "crossings interpolate between points" -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [signal::crossing $times $values 1 rise] [signal::crossing $times $values 1 fall] \
         [signal::crossing $times $values 1 rise 1.5]
} -result {0.5 1.5 2.5}

test crossing-none "a level never reached fails" -body {
    signal::crossing {0 1 2} {0 0.5 0} 1 rise
} -returnCodes error -match glob -result "*never crosses*"

test record-empty "an empty record fails" -setup {
    set path [makeFile {} empty.txt]
} -body {
    record::load $path
} -returnCodes error -match glob -result "*empty*"

test record-no-header "a record without names fails" -setup {
    set path [makeFile "0 1\n1 2\n" bare.txt]
} -body {
    record::load $path
} -returnCodes error -match glob -result "*no header*"

test record-complex "a complex vector reads as two columns" -setup {
    set path [makeFile "frequency out out\n1 2 3\n4 5 6\n" complex.txt]
} -body {
    set columns [record::load $path]
    list [record::column $columns out:re] [record::column $columns out:im]
} -result {{2.0 5.0} {3.0 6.0}}

test record-nan "a record holding nan fails with its line" -setup {
    set path [makeFile "time v\n0 1\n1 nan\n" nan.txt]
} -body {
    record::load $path
} -returnCodes error -match glob -result "*line 3: 'nan' is not a number*"

test figure-nan "a figure of nan or inf is not printed" -body {
    list [catch {record::figure gain_db NaN} first] [catch {record::figure gain_db -Inf} second] $first
} -result {1 1 {figure gain_db: 'NaN' is not a number}}

test settings-inf "a setting of inf fails" -setup {
    set path [makeFile "supply inf\n" infinite.txt]
} -body {
    record::settings $path
} -returnCodes error -match glob -result "*line 1 is not a name and a number*"

test settings-garbled "a settings line without a number fails" -setup {
    set path [makeFile "supply 1.8\nstop soon\n" settings.txt]
} -body {
    record::settings $path
} -returnCodes error -match glob -result "*line 2 is not a name and a number*"

test fit-known "tone, mean and ramp on a grid crowded at one end, with a third harmonic left over" -body {
    set times {}
    set values {}
    set t 0.0
    while {$t <= 1.01e-6} {
        lappend times $t
        lappend values [expr {0.25 * cos(2 * acos(-1) * 2e6 * $t - 0.5) + 0.1 + 0.04 * ($t - 0.5e-6) / 1e-6
            + 0.05 * cos(2 * acos(-1) * 6e6 * $t)}]
        set t [expr {$t + ($t < 0.2e-6 ? 0.1e-9 : 2e-9)}]
    }
    set fit [signal::fit $times $values 2e6 0 1e-6]
    list [format %.4f [dict get $fit amplitude]] [format %.2f [dict get $fit phase]] \
         [format %.4f [dict get $fit mean]] [format %.4f [dict get $fit ramp]] \
         [format %.4f [dict get $fit residual]]
} -result {0.2500 -28.65 0.1000 0.0400 0.0354}

test fit-few-points "a window holding too few points fails" -body {
    signal::fit {0 1e-6 2e-6} {0 1 0} 2e6 0 2e-6
} -returnCodes error -match glob -result "*only 3 points*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
