# ------------------------------------------------------------------
# vcm_loop.test   vcm buffer loop margin on known records
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas vcm_loop.tcl]
set cases [file join $root tests cases vcm_loop]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Copy of op_known.txt with one setting replaced or dropped
proc derive {file name value} {
    set handle [open $::cases/op_known.txt r]
    set lines {}
    foreach line [split [string trim [read $handle]] "\n"] {
        if {[lindex $line 0] ne $name} {
            lappend lines $line
        } elseif {$value ne ""} {
            lappend lines "$name $value"
        }
    }
    close $handle
    return [makeFile [join $lines "\n"] $file]
}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
test vcm_loop-known "margins, unity frequencies and low-frequency gain" -body {
    set loops [vcm_loop::loops $cases/known.txt]
    set hold [dict get $loops hold]
    set free [dict get $loops free]
    list [near [dict get $hold phase_margin_deg] 62.59 0.02] \
         [near [expr {[dict get $hold unity_hz] / 1e6}] 4.384 0.005] \
         [near [dict get $free phase_margin_deg] 81.82 0.02] \
         [near [expr {[dict get $free unity_hz] / 1e6}] 4.933 0.005] \
         [near [dict get $hold dc_gain_db] 33.98 0.01] \
         [near [dict get $free dc_gain_db] 33.98 0.01]
} -result {1 1 1 1 1 1}

test vcm_loop-worst-hold "the hold margin is the worse one" -body {
    set figures [vcm_loop::measure $cases/known.txt $cases/op_known.txt]
    list [near [dict get $figures phase_margin_deg] 62.59 0.02] \
         [near [dict get $figures unity_hold_mhz] 4.384 0.005] \
         [near [dict get $figures unity_free_mhz] 4.933 0.005]
} -result {1 1 1}

test vcm_loop-worst-free "cases exchanged, the free margin is the worse one" -body {
    set figures [vcm_loop::measure $cases/swapped.txt $cases/op_known.txt]
    list [near [dict get $figures phase_margin_deg] 62.59 0.02] \
         [near [dict get $figures phase_margin_free_deg] 62.59 0.02] \
         [near [dict get $figures phase_margin_hold_deg] 81.82 0.02]
} -result {1 1 1}

test vcm_loop-positive "a loop positive at low frequency fails" -body {
    vcm_loop::loops $cases/positive.txt
} -returnCodes error -match glob -result "*positive feedback*"

# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
test vcm_loop-operating-point "agreeing records give vcm of both cases" -body {
    set vcm [vcm_loop::operating_point $cases/op_known.txt]
    list [near [dict get $vcm hold] 0.697825 1e-6] [near [dict get $vcm free] 0.697943 1e-6]
} -result {1 1}

test vcm_loop-moved "an opening that moves vcm by 0.5 mV fails" -body {
    vcm_loop::operating_point [derive moved.txt opened_vcm_hold 0.698325]
} -returnCodes error -match glob -result "*hold loop moved vcm by 0.5 mV*"

test vcm_loop-copy "a copy of MIB that differs from the cell fails" -body {
    vcm_loop::operating_point [derive copy.txt copy_w_free 3.6e-05]
} -returnCodes error -match glob -result "*free copy of MIB*no longer matches the cell*"

test vcm_loop-dead "a bias that did not start fails" -body {
    vcm_loop::operating_point [derive dead.txt closed_vcm_hold 0.05]
} -returnCodes error -match glob -result "*hold vcm 0.050 V*wrong operating point*"

# ------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------
test vcm_loop-missing "a missing loop record fails" -body {
    vcm_loop::measure $cases/absent.txt $cases/op_known.txt
} -returnCodes error -match glob -result "*absent.txt: missing*"

test vcm_loop-missing-op "a missing operating point record fails" -body {
    vcm_loop::measure $cases/known.txt $cases/absent.txt
} -returnCodes error -match glob -result "*absent.txt: missing*"

test vcm_loop-garbled "a truncated loop record fails" -setup {
    set handle [open $cases/known.txt r]
    set lines [split [read $handle] "\n"]
    close $handle
    set broken [makeFile [join [list [lindex $lines 0] [lindex $lines 1] [string range [lindex $lines 2] 0 40]] "\n"] garbled.txt]
} -body {
    vcm_loop::loops $broken
} -returnCodes error -match glob -result "*truncated or garbled*"

test vcm_loop-garbled-op "an operating point line without a number fails" -body {
    vcm_loop::operating_point [derive garbled_op.txt closed_fg_free "1.27x"]
} -returnCodes error -match glob -result "*not a name and a number*"

test vcm_loop-nan-op "an operating point value of nan fails" -body {
    vcm_loop::operating_point [derive nan_op.txt closed_fg_free nan]
} -returnCodes error -match glob -result "*line 16 is not a name and a number: 'closed_fg_free nan'*"

test vcm_loop-nan "a loop record holding nan fails" -setup {
    set broken [makeFile " frequency loop_hold loop_hold loop_free loop_free\n 1e3 50 0 50 0\n 1e4 nan 0 50 -1" nan.txt]
} -body {
    vcm_loop::loops $broken
} -returnCodes error -match glob -result "*nan.txt: line 3: 'nan' is not a number*"

test vcm_loop-inf "a loop record holding inf fails" -setup {
    set broken [makeFile " frequency loop_hold loop_hold loop_free loop_free\n 1e3 50 0 50 0\n 1e4 inf 0 50 -1" inf.txt]
} -body {
    vcm_loop::loops $broken
} -returnCodes error -match glob -result "*inf.txt: line 3: 'inf' is not a number*"

test vcm_loop-no-column "a record without the free case fails" -setup {
    set broken [makeFile " frequency loop_hold loop_hold\n 1e3 50 0\n 1e4 50 -1" partial.txt]
} -body {
    vcm_loop::loops $broken
} -returnCodes error -match glob -result "*no column 'loop_free:re'*"

test vcm_loop-no-setting "an operating point record without the opened fg fails" -body {
    vcm_loop::operating_point [derive partial_op.txt opened_fg_free ""]
} -returnCodes error -match glob -result "*no 'opened_fg_free'*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
