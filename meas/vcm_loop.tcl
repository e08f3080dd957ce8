# ------------------------------------------------------------------
# vcm_loop.tcl   vcm buffer loop margin, hold high and low
# ------------------------------------------------------------------
source [file join [file dirname [info script]] tia_loop.tcl]

namespace eval vcm_loop {
    variable cases    {hold free}
    variable nominal  0.7
    variable window   0.1
    variable shift    1e-4
}

# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
# The copy of MIB that opens the loop must be the cell's device, and
# handing it the loop must leave the operating point where the closed
# loop put it. A loop about a bias that did not start reads far from
# the nominal vcm.
proc vcm_loop::operating_point {op_path} {
    variable cases
    variable nominal
    variable window
    variable shift

    set settings [record::settings $op_path]
    set result [dict create]
    foreach case $cases {
        set cell {}
        set copy {}
        foreach name {w l nf} {
            lappend cell [record::setting $settings cell_${name}_$case]
            lappend copy [record::setting $settings copy_${name}_$case]
        }
        foreach a $cell b $copy {
            if {abs($a - $b) > 1e-6 * abs($a)} {
                error "vcm_loop: $case copy of MIB has w l nf = $copy, the cell's MIB $cell; the bench no longer matches the cell"
            }
        }

        set vcm [record::setting $settings closed_vcm_$case]
        if {abs($vcm - $nominal) > $window} {
            error "vcm_loop: $case vcm [format %.3f $vcm] V, not near $nominal V; the loop was measured about a wrong operating point"
        }

        foreach node {vcm fg} {
            set closed [record::setting $settings closed_${node}_$case]
            set opened [record::setting $settings opened_${node}_$case]
            if {abs($opened - $closed) > $shift} {
                error "vcm_loop: opening the $case loop moved $node by [format %.3g [expr {1e3 * ($opened - $closed)}]] mV"
            }
        }
        dict set result $case $vcm
    }
    return $result
}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
proc vcm_loop::loops {ac_path} {
    variable cases

    set columns [record::load $ac_path]
    set frequencies [record::column $columns frequency]
    set ratios [dict create]
    foreach case $cases {
        dict set ratios $case [loop::complex $columns loop_$case]
    }

    set result [dict create]
    dict for {case ratio} $ratios {
        dict set result $case [loop::margin $frequencies $ratio]
    }
    return $result
}

proc vcm_loop::measure {ac_path op_path} {
    vcm_loop::operating_point $op_path
    set loops [vcm_loop::loops $ac_path]
    set hold [dict get $loops hold]
    set free [dict get $loops free]
    set margin [lindex [pick::worst min [list hold [dict get $hold phase_margin_deg] \
                                              free [dict get $free phase_margin_deg]]] 1]
    return [dict create \
        phase_margin_hold_deg [dict get $hold phase_margin_deg] \
        phase_margin_free_deg [dict get $free phase_margin_deg] \
        phase_margin_deg      $margin \
        unity_hold_mhz        [expr {[dict get $hold unity_hz] / 1e6}] \
        unity_free_mhz        [expr {[dict get $free unity_hz] / 1e6}] \
        loop_gain_hold_db     [dict get $hold dc_gain_db] \
        loop_gain_free_db     [dict get $free dc_gain_db]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    record::figures [vcm_loop::measure [file join $folder vcm_loop_ac.txt] [file join $folder vcm_loop_op.txt]]
}
