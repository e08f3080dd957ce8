# ------------------------------------------------------------------
# model.test   channel model parameters on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas model.tcl]
set cases [file join $root tests cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Switch pair
# ------------------------------------------------------------------
test model-window-ratio "a 25% window's fundamental is 1.80 times its mean" -body {
    list [near [model::window_ratio 0.25] 1.8006 0.0005] [near [model::window_share 1.8006] 0.25 0.0005]
} -result {1 1}

test model-switch-known "25% windows at 40 ohm under feedthrough" -body {
    set figures [model::switch_pair $cases/core_above.txt $cases/core_below.txt $cases/core_stimulus.txt]
    list [near [dict get $figures window] 0.25 0.003] [near [dict get $figures ron_ohm] 40.0 0.5] \
         [near [dict get $figures window_qn_pct] 25.0 0.3]
} -result {1 1 1}

test model-switch-narrow "20% windows at 50 ohm" -body {
    set figures [model::switch_pair $cases/core_narrow_above.txt $cases/core_narrow_below.txt $cases/core_stimulus.txt]
    list [near [dict get $figures window] 0.20 0.003] [near [dict get $figures ron_ohm] 50.0 0.6]
} -result {1 1}

test model-switch-swapped "rf below and above exchanged fails" -body {
    model::switch_pair $cases/core_below.txt $cases/core_above.txt $cases/core_stimulus.txt
} -returnCodes error -match glob -result "*path ip conducts no current*"

test model-switch-flat "feedthrough with no window fails" -body {
    model::switch_pair $cases/core_flat.txt $cases/core_flat.txt $cases/core_stimulus.txt
} -returnCodes error -match glob -result "*conducts no current*"

test model-switch-missing "a missing record fails" -body {
    model::switch_pair $cases/core_absent.txt $cases/core_below.txt $cases/core_stimulus.txt
} -returnCodes error -match glob -result "*missing*"

# ------------------------------------------------------------------
# TIA
# ------------------------------------------------------------------
test model-tia-known "Rf, Cf and a single-pole gain of 300 at 2 MHz" -body {
    set figures [model::tia_small_signal $cases/tia_ac.txt $cases/tia_stimulus.txt]
    list [near [dict get $figures rf_ohm] 2200 2] [near [dict get $figures cf_farad] 4.5e-12 0.02e-12] \
         [near [dict get $figures tia_gain] 300 1] [near [dict get $figures tia_pole_hz] 2e6 0.01e6]
} -result {1 1 1 1}

test model-tia-swapped "input and output exchanged fail" -body {
    set handle [open $cases/tia_ac.txt r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set path [file join [tcltest::temporaryDirectory] tia_swapped.txt]
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line frequency a b c d
        puts $handle "$frequency $c $d $a $b"
    }
    close $handle
    model::tia_small_signal $path $cases/tia_stimulus.txt
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*not a lagging gain*"

test model-tia-compression "2 kohm into a limiter at 1.2 V with a knee of 3" -body {
    set figures [model::tia_compression $cases/tia_up.txt $cases/tia_down.txt]
    list [near [dict get $figures transimpedance_ohm] 2000 1] [near [dict get $figures out_sat_v] 1.2 0.02] \
         [near [dict get $figures out_knee] 3.0 0.2]
} -result {1 1 1}

test model-tia-worse-down "the side that saturates first sets the limiter, here down" -body {
    set figures [model::tia_compression $cases/tia_up.txt $cases/tia_down_low.txt]
    near [dict get $figures out_sat_v] 1.0 0.02
} -result 1

test model-tia-worse-up "the side that saturates first sets the limiter, here up" -body {
    set figures [model::tia_compression $cases/tia_up_low.txt $cases/tia_down.txt]
    near [dict get $figures out_sat_v] 1.0 0.02
} -result 1

test model-tia-order "sweeps given in the wrong order fail" -body {
    model::tia_compression $cases/tia_down.txt $cases/tia_up.txt
} -returnCodes error -match glob -result "*from zero up and from zero down*"

test model-tia-short "a sweep that never compresses 3 dB fails" -body {
    set path [file join [tcltest::temporaryDirectory] tia_short.txt]
    set handle [open $cases/tia_up.txt r]
    set lines [lrange [split [string trim [read $handle]] "\n"] 0 20]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    model::tia_compression $path $cases/tia_down.txt
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*does not reach 3.0 dB*"

test model-tia-garbled "a garbled record fails" -body {
    set path [file join [tcltest::temporaryDirectory] tia_garbled.txt]
    set handle [open $path w]
    puts $handle " v-sweep current input output common"
    puts $handle " 0 0 0 0 0.7"
    puts $handle " 4e-05 4e-05 4e-07"
    close $handle
    model::tia_compression $path $cases/tia_down.txt
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*truncated or garbled*"

# ------------------------------------------------------------------
# Model and figures
# ------------------------------------------------------------------
test model-gain-error-q "the gain error is the worse of I and Q, here Q" -body {
    near [model::gain_error 19.0 18.8 18.5] 0.5 1e-9
} -result 1

test model-gain-error-i "the gain error is the worse of I and Q, here I" -body {
    near [model::gain_error 19.0 18.5 18.8] 0.5 1e-9
} -result 1

# With an ideal TIA the gain is sqrt(2)/pi Rf over |Rs + Ron - j/(w Cac)|,
# 20.65 dB. A limiter with a hard knee compresses the tone by 1 dB at
# 1.258 times its saturation, here 0.1167 V at the source, -14.68 dBm.
test model-flo-default "with no SIGNOFF_FLO the run is at 433.92 MHz" -setup {
    set saved [array get ::env SIGNOFF_FLO]
    unset -nocomplain ::env(SIGNOFF_FLO)
} -body {
    model::lo_frequency
} -cleanup {
    array set ::env $saved
} -result 433.92e6

test model-flo-band "SIGNOFF_FLO sets the run's LO frequency" -setup {
    set saved [array get ::env SIGNOFF_FLO]
    set ::env(SIGNOFF_FLO) 868.3e6
} -body {
    model::lo_frequency
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_FLO)
    array set ::env $saved
} -result 868.3e6

test model-flo-garbled "a SIGNOFF_FLO with a unit in it fails" -setup {
    set saved [array get ::env SIGNOFF_FLO]
    set ::env(SIGNOFF_FLO) "868 MHz"
} -body {
    model::lo_frequency
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_FLO)
    array set ::env $saved
} -returnCodes error -match glob -result "*not an LO frequency*"

test model-icarus-known "ideal TIA and hard limiter in the Icarus model" -setup {
    set folder [file join [tcltest::temporaryDirectory] model_icarus]
    file mkdir $folder
} -body {
    set figures [model::simulate_model [dict create ron_ohm 40.0 window 0.25 rf_ohm 2200.0 \
        cf_farad 1e-18 tia_gain 1e9 tia_pole_hz 1e12 out_sat_v 1.0 out_knee 20.0] \
        $folder]
    list [near [dict get $figures model_gain_db] 20.65 0.02] [near [dict get $figures ip1db_dbm] -14.68 0.1]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
