# ------------------------------------------------------------------
# noise.test   noise figure estimate on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas noise.tcl]
set cases [file join $root tests cases noise]

proc estimate {} {
    noise::estimate $::cases/noise.txt $::cases/noise_tia.txt $::cases/noise_pair.txt $::cases/stimulus.txt 27
}

test noise-known "60 nV/rtHz against a conversion gain of 11.00 reads 12.77 dB" -body {
    set figures [estimate]
    list [expr {abs([dict get $figures nf_dsb_db] - 12.77) < 0.02}] \
         [expr {abs([dict get $figures transimpedance_ohm] - 2200) < 0.01}] \
         [expr {abs([dict get $figures switch_pair_ohm] - 40) < 0.01}] \
         [expr {abs([dict get $figures output_noise_nv_per_rthz] - 60.0) < 0.05}]
} -result {1 1 1 1}

test noise-missing "a missing spectrum fails" -body {
    noise::estimate $cases/absent.txt $cases/noise_tia.txt $cases/noise_pair.txt $cases/stimulus.txt 27
} -returnCodes error -match glob -result "*missing*"

test noise-real-only "a gain record without its imaginary part fails" -setup {
    set copy [makeFile "frequency out\n1e6 2200\n4e6 2200" real.txt]
} -body {
    noise::estimate $cases/noise.txt $copy $cases/noise_pair.txt $cases/stimulus.txt 27
} -returnCodes error -match glob -result "*no column 'out:re'*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
