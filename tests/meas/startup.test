# ------------------------------------------------------------------
# startup.test   bias settling and power-on reset on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas startup.tcl]
set cases [file join $root tests cases startup]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc settle_ns {name {designed designed_10.txt}} {
    set currents [startup::designed $::cases/$designed]
    expr {[dict get [startup::measure $::cases/$name $currents] settle] * 1e9}
}

proc measure {name} {
    startup::measure $::cases/$name [startup::designed $::cases/designed_10.txt]
}

# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------
test startup-800 "a trace that settles at 800 ns" -body {
    near [settle_ns settle_800.txt] 800 1
} -result 1

test startup-1500 "80% early and 98% only at 1500 ns" -body {
    near [settle_ns slow_1500.txt] 1500 1
} -result 1

test startup-flat "a flat 1 pA trace fails" -body {
    settle_ns flat.txt
} -returnCodes error -match glob -result "*not within 20% of the designed*"

test startup-ramp "counted from the end of the ramp with en high" -body {
    near [settle_ns ramp.txt] 300 1
} -result 1

test startup-no-enable "a record where en never rises fails" -body {
    startup::reference_time {0 1e-6 2e-6} {1.8 1.8 1.8} {0 0 0}
} -returnCodes error -match glob -result "*en never rises*"

test startup-unsettled "a current outside the band at the end fails" -body {
    set times {0 1e-6 2e-6 2.95e-6 3e-6}
    startup::settle_time $times {10e-6 10e-6 10e-6 10e-6 12e-6} 1e-6 10e-6
} -returnCodes error -match glob -result "*at the end of the record*"

test startup-vcm "vcm ramps from 0 to 0.7 V over 200 ns after en" -body {
    near [expr {[dict get [measure settle_800.txt] vcm_settle] * 1e9}] 198 1
} -result 1

test startup-vcm-low "a vcm that stays at 0 V fails" -body {
    startup::vcm_settle {0 1e-6 2e-6} {0 0 0} 1e-6
} -returnCodes error -match glob -result "*not near 0.7 V*"

# ------------------------------------------------------------------
# Designed current at the corner
# ------------------------------------------------------------------
test startup-designed-low "settled at 7.4 uA where 7.4 uA is designed reads 800 ns" -body {
    near [settle_ns low_800.txt designed_7u4.txt] 800 1
} -result 1

test startup-designed-wrong "settled at 10 uA where 7.4 uA is designed fails" -body {
    settle_ns settle_800.txt designed_7u4.txt
} -returnCodes error -match glob -result "*10 uA is not within 20% of the designed 7.4 uA*"

test startup-designed-flat "a flat 1 pA trace fails against 7.4 uA designed" -body {
    settle_ns flat.txt designed_7u4.txt
} -returnCodes error -match glob -result "*not within 20% of the designed*"

test startup-designed-output "each output is held to its own designed current" -body {
    near [settle_ns mixed_800.txt designed_mixed.txt] 800 1
} -result 1

test startup-designed-swapped "7.4 uA designed on ib_dac_i does not pass ib_tia_i at 7.4 uA" -body {
    settle_ns low_800.txt designed_mixed.txt
} -returnCodes error -match glob -result "*7.4 uA is not within 20% of the designed 10 uA*"

test startup-designed-off "an operating point in the off state fails" -body {
    settle_ns flat.txt designed_off.txt
} -returnCodes error -match glob -result "*not the conducting state*"

test startup-designed-missing "a missing designed current fails" -body {
    startup::designed $cases/absent_designed.txt
} -returnCodes error -match glob -result "*missing*"

test startup-designed-no-output "a designed current without ib_dac_q fails" -setup {
    set partial [makeFile "ib_tia_i = 1e-05\nib_tia_q = 1e-05\nib_dac_i = 1e-05" designed_partial.txt]
} -body {
    startup::designed $partial
} -returnCodes error -match glob -result "*no ib_dac_q*"

test startup-designed-garbled "a garbled designed current fails" -setup {
    set garbled [makeFile "ib_tia_i = 1e-05\nib_tia_q = nan\nib_dac_i = 1e-05\nib_dac_q = 1e-05" designed_garbled.txt]
} -body {
    startup::designed $garbled
} -returnCodes error -match glob -result "*line 2 is not a name and a number*"

test startup-final-error "final 7.4 uA against 7.5 uA designed is 1.33% off" -setup {
    set near_design [makeFile "ib_tia_i = 1e-05\nib_tia_q = 1e-05\nib_dac_i = 7.5e-06\nib_dac_q = 1e-05" designed_near.txt]
} -body {
    set result [startup::measure $cases/mixed_800.txt [startup::designed $near_design]]
    near [expr {100 * [dict get $result error]}] 1.333 0.001
} -result 1

# ------------------------------------------------------------------
# Worst output and worst case
# ------------------------------------------------------------------
test startup-order-a "slow ib_dac_i is the worst output" -body {
    set result [measure order_a.txt]
    list [dict get $result output] [near [expr {[dict get $result settle] * 1e9}] 1500 1]
} -result {ib_dac_i 1}

test startup-order-b "slow ib_tia_i is the worst output" -body {
    set result [measure order_b.txt]
    list [dict get $result output] [near [expr {[dict get $result settle] * 1e9}] 1500 1]
} -result {ib_tia_i 1}

test startup-worst-case "the slower case is picked in both orders" -body {
    set first [startup::worst_case [dict create release {settle 800e-9} ramp {settle 1500e-9}]]
    set second [startup::worst_case [dict create ramp {settle 1500e-9} release {settle 800e-9}]]
    list [lindex $first 0] [lindex $second 0]
} -result {ramp ramp}

# ------------------------------------------------------------------
# Power-on reset
# ------------------------------------------------------------------
test startup-por "por_n released at 1.3 V" -body {
    near [dict get [measure ramp.txt] por] 1.3 0.002
} -result 1

test startup-por-steady "no threshold where the supply was steady" -body {
    dict get [measure settle_800.txt] por
} -result {}

test startup-por-stuck "por_n never released fails" -body {
    measure stuck.txt
} -returnCodes error -match glob -result "*still low at the end*"

# ------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------
test startup-missing "a missing record fails" -body {
    settle_ns absent.txt
} -returnCodes error -match glob -result "*missing*"

test startup-garbled "a truncated record fails" -setup {
    set handle [open $cases/settle_800.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    set broken [makeFile [join [list {*}[lrange $lines 0 10] [string range [lindex $lines 11] 0 30]] "\n"] garbled.txt]
} -body {
    startup::measure $broken [startup::designed $cases/designed_10.txt]
} -returnCodes error -match glob -result "*truncated or garbled*"

test startup-no-output "a record without ib_dac_q fails" -setup {
    set partial [makeFile " time ib_tia_i ib_tia_q ib_dac_i v(vdd) v(en) v(por_n) v(vcm)\n 0 0 0 0 1.8 0 1.8 0\n 1e-6 1e-5 1e-5 1e-5 1.8 1.8 1.8 0.7" partial.txt]
} -body {
    startup::measure $partial [startup::designed $cases/designed_10.txt]
} -returnCodes error -match glob -result "*no column*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
