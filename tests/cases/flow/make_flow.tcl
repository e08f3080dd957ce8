# ------------------------------------------------------------------
# make_flow.tcl   negative slack and DRC records for figures.tcl
# ------------------------------------------------------------------
# Generates flow test records, run by make_flow.sh in the folder of a
# finished flow, one session a corner (CORNER slow, then fast):
#   tight_setup_slow.rpt  slow corner with the clock at 10 ns, so the
#                         outputs miss setup
#   no_paths.rpt          fast corner, report_checks with no constraint
#   tight_hold_fast.rpt   fast corner with the comparator decisions
#                         allowed 2 ns before the edge, so the sign
#                         register of the Q trim misses hold
#   moved_drc.rpt         DRC of the final layout with one register
#                         moved by 0.46 um over its routed pins
set cases   $::env(CASES)
set corner  $::env(CORNER)
set results results/sky130hd/sequencer/base
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc edited_sdc {results pattern replacement} {
    set handle [open $results/6_final.sdc r]
    set text [read $handle]
    close $handle
    if {![regsub -all -- $pattern $text $replacement text]} {
        error "make_flow: '$pattern' is not in 6_final.sdc"
    }
    set path [file join [pwd] edited.sdc]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc constrain {sdc results} {
    read_sdc  $sdc
    read_spef $results/6_final.spef
    set_propagated_clock [all_clocks]
    set_cmd_units -time ns
}

read_db $results/6_final.odb

# ------------------------------------------------------------------
# Setup miss, slow corner
# ------------------------------------------------------------------
if {$corner eq "slow"} {
    read_liberty $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
    constrain [edited_sdc $results {-period 62.5000} {-period 10.0000}] $results
    report_checks -path_delay max -group_path_count 1 -digits 4 > $cases/tight_setup_slow.rpt
}

# ------------------------------------------------------------------
# No paths, hold miss and DRC, fast corner
# ------------------------------------------------------------------
if {$corner eq "fast"} {
    read_liberty $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
    report_checks -path_delay min -group_path_count 1 -digits 4 > $cases/no_paths.rpt

    constrain [edited_sdc $results {set_input_delay 3.0000 } {set_input_delay -2.0000 }] $results
    report_checks -path_delay min -group_path_count 1 -digits 4 > $cases/tight_hold_fast.rpt

    foreach inst [[ord::get_db_block] getInsts] {
        if {[string match *dfrtp* [[$inst getMaster] getName]]} break
    }
    lassign [$inst getLocation] x y
    $inst setLocation [expr {$x + 460}] $y
    drt::check_drc -output_file $cases/moved_drc.rpt
}
