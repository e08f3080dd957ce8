# ------------------------------------------------------------------
# coupling.test   phase symmetry of extracted coupling, small netlists
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas coupling.tcl]
set cases [file join $root tests cases coupling]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test coupling-symmetric "four phases wired alike read no spread" -body {
    set result [coupling::measure $cases/symmetric.spice mixer_core]
    near [dict get $result phase_spread_ff] 0.0 1e-9
} -result 1

test coupling-lo90 "1 fF more from lo90 to rf reads 1 fF, in lo-rf" -body {
    set result [coupling::measure $cases/lo90_extra.spice mixer_core]
    list [near [dict get $result phase_spread_ff] 1.0 1e-9] [dict get $result worst]
} -result {1 lo-rf}

test coupling-values "units and suffixes are read as fF" -body {
    set extracted [coupling::load $cases/symmetric.spice mixer_core]
    set pairs [dict get $extracted pairs]
    list [near [coupling::between $pairs rf lo0] 2.0 1e-9] [near [coupling::between $pairs ip g0] 3.0 1e-9] \
         [near [coupling::between $pairs qn vss] 5.0 1e-9]
} -result {1 1 1}

test coupling-missing "a missing net fails" -body {
    coupling::measure $cases/missing.spice mixer_core
} -returnCodes error -match glob -result "*net lo90 is missing*"

test coupling-other-cell "a netlist without the core's subcircuit fails" -body {
    coupling::measure $cases/other_cell.spice mixer_core
} -returnCodes error -match glob -result "*no subcircuit mixer_core*"

test coupling-absent "a missing netlist fails" -body {
    coupling::measure $cases/absent.spice mixer_core
} -returnCodes error -match glob -result "*is missing*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
