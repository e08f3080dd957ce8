# ------------------------------------------------------------------
# noise.test   noise figure estimate on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas noise.tcl]
set cases [file join $root tests cases noise]

proc estimate {} {
    noise::estimate $::cases/noise.txt $::cases/noise_tia.txt $::cases/stimulus.txt
}

test noise-known "60 nV/rtHz of circuit noise at a conversion gain of 11.00 reads 12.97 dB" -body {
    set figures [estimate]
    list [expr {abs([dict get $figures nf_dsb_db] - 12.97) < 0.02}] \
         [expr {abs([dict get $figures transimpedance_ohm] - 2200) < 0.01}] \
         [expr {abs([dict get $figures conversion_gain_db] - 20.83) < 0.01}] \
         [expr {abs([dict get $figures circuit_noise_nv_per_rthz] - 60.0) < 0.05}] \
         [expr {abs([dict get $figures output_noise_nv_per_rthz] - 61.96) < 0.05}]
} -result {1 1 1 1 1}

test noise-missing "a missing spectrum fails" -body {
    noise::estimate $cases/absent.txt $cases/noise_tia.txt $cases/stimulus.txt
} -returnCodes error -match glob -result "*missing*"

test noise-real-only "a gain record without its imaginary part fails" -setup {
    set copy [makeFile "frequency out\n1e6 2200\n4e6 2200" real.txt]
} -body {
    noise::estimate $cases/noise.txt $copy $cases/stimulus.txt
} -returnCodes error -match glob -result "*no column 'out:re'*"

test noise-no-source "a stimulus without the source resistance fails" -setup {
    set copy [makeFile "if_frequency 2e6\nswitch_ohm 40\nwindow 0.25" stimulus_short.txt]
} -body {
    noise::estimate $cases/noise.txt $cases/noise_tia.txt $copy
} -returnCodes error -match glob -result "*no 'source_ohm'*"

test noise-zero-source "a zero source resistance fails" -setup {
    set copy [makeFile "if_frequency 2e6\nsource_ohm 0\nswitch_ohm 40\nwindow 0.25" stimulus_zero.txt]
} -body {
    noise::estimate $cases/noise.txt $cases/noise_tia.txt $copy
} -returnCodes error -match glob -result "*not a source network*"

test noise-window "a 20% window in place of 25% gives the conversion gain of its fundamental" -setup {
    set copy [makeFile "if_frequency 2e6\nsource_ohm 50\nswitch_ohm 40\nwindow 0.2" stimulus_window.txt]
} -body {
    set figures [noise::estimate $cases/noise.txt $cases/noise_tia.txt $copy]
    # a1 Zt / (Rs + Ron) = (2 / pi) sin(0.2 pi) 2200 / 90
    expr {abs([dict get $figures conversion_gain_db] - 20.0 * log10(2.0 / acos(-1) * sin(0.2 * acos(-1)) * 2200 / 90)) < 1e-9}
} -result 1

test noise-no-window "a stimulus without the window fails" -setup {
    set copy [makeFile "if_frequency 2e6\nsource_ohm 50\nswitch_ohm 40" stimulus_nowindow.txt]
} -body {
    noise::estimate $cases/noise.txt $cases/noise_tia.txt $copy
} -returnCodes error -match glob -result "*no 'window'*"

test noise-wide-window "a window over half the period fails" -setup {
    set copy [makeFile "if_frequency 2e6\nsource_ohm 50\nswitch_ohm 40\nwindow 0.6" stimulus_wide.txt]
} -body {
    noise::estimate $cases/noise.txt $cases/noise_tia.txt $copy
} -returnCodes error -match glob -result "*not one of a four-phase core*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
