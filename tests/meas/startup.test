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

proc settle_ns {name} {
    expr {[dict get [startup::measure $::cases/$name] settle] * 1e9}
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
} -returnCodes error -match glob -result "*not within 20%*"

test startup-ramp "counted from the end of the ramp with en high" -body {
    near [settle_ns ramp.txt] 300 1
} -result 1

test startup-no-enable "a record where en never rises fails" -body {
    startup::reference_time {0 1e-6 2e-6} {1.8 1.8 1.8} {0 0 0}
} -returnCodes error -match glob -result "*en never rises*"

test startup-unsettled "a current outside the band at the end fails" -body {
    set times {0 1e-6 2e-6 2.95e-6 3e-6}
    startup::settle_time $times {10e-6 10e-6 10e-6 10e-6 12e-6} 1e-6
} -returnCodes error -match glob -result "*at the end of the record*"

test startup-vcm "vcm ramps from 0 to 0.7 V over 200 ns after en" -body {
    near [expr {[dict get [startup::measure $cases/settle_800.txt] vcm_settle] * 1e9}] 198 1
} -result 1

test startup-vcm-low "a vcm that stays at 0 V fails" -body {
    startup::vcm_settle {0 1e-6 2e-6} {0 0 0} 1e-6
} -returnCodes error -match glob -result "*not near 0.7 V*"

# ------------------------------------------------------------------
# Worst output and worst case
# ------------------------------------------------------------------
test startup-order-a "slow ib_dac_i is the worst output" -body {
    set result [startup::measure $cases/order_a.txt]
    list [dict get $result output] [near [expr {[dict get $result settle] * 1e9}] 1500 1]
} -result {ib_dac_i 1}

test startup-order-b "slow ib_tia_i is the worst output" -body {
    set result [startup::measure $cases/order_b.txt]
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
    near [dict get [startup::measure $cases/ramp.txt] por] 1.3 0.002
} -result 1

test startup-por-steady "no threshold where the supply was steady" -body {
    dict get [startup::measure $cases/settle_800.txt] por
} -result {}

test startup-por-stuck "por_n never released fails" -body {
    startup::measure $cases/stuck.txt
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
    startup::measure $broken
} -returnCodes error -match glob -result "*truncated or garbled*"

test startup-no-output "a record without ib_dac_q fails" -setup {
    set partial [makeFile " time ib_tia_i ib_tia_q ib_dac_i v(vdd) v(en) v(por_n) v(vcm)\n 0 0 0 0 1.8 0 1.8 0\n 1e-6 1e-5 1e-5 1e-5 1.8 1.8 1.8 0.7" partial.txt]
} -body {
    startup::measure $partial
} -returnCodes error -match glob -result "*no column*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
