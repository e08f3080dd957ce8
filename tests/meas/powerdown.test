# ------------------------------------------------------------------
# powerdown.test   power-down current on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas powerdown.tcl]
set cases [file join $root tests cases powerdown]

test powerdown-known "current in uA, positive out of the supply" -body {
    set figures [powerdown::measure $cases/known.txt $cases/stimulus.txt]
    list [expr {abs([dict get $figures idd_pd_ua] - 2.5) < 1e-9}] \
         [expr {abs([dict get $figures ready_drop_ns] - 5.1) < 0.2}]
} -result {1 1}

test powerdown-asleep "a macro that never woke fails" -body {
    powerdown::measure $cases/asleep.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*never crosses*"

test powerdown-late "ready after pd rose fails" -body {
    powerdown::measure $cases/late.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*after pd rose*"

test powerdown-early "a wake-up shorter than the sequence fails" -body {
    powerdown::measure $cases/early.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*17.6 clock cycles*"

test powerdown-no-current "a stimulus file without the current fails" -setup {
    set stimulus [makeFile "pd_rise 2.6e-6\nsupply 1.8" partial.txt]
} -body {
    powerdown::measure $cases/known.txt $stimulus
} -returnCodes error -match glob -result "*supply_current*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
