# ------------------------------------------------------------------
# report.tcl   final slack and route checks of the sequencer
# ------------------------------------------------------------------
# openroad -exit -no_init report.tcl, with RESULTS, REPORTS, CORNER and
# LIBERTY set. Each session loads one corner, so the clock latencies of
# the two corners never mix.
set results $::env(RESULTS)
set reports $::env(REPORTS)
set corner  $::env(CORNER)

read_db      $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------
report_checks -path_delay max -group_path_count 1 -digits 4 > $reports/final_setup_$corner.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 > $reports/final_hold_$corner.rpt

# ------------------------------------------------------------------
# Route
# ------------------------------------------------------------------
if {$corner eq "slow"} {
    drt::check_drc -output_file $reports/final_drc.rpt
    set antenna [check_antennas -report_file $reports/final_antenna.rpt]

    # a signal net with two or more pins and no wire is open
    set open 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} {
            puts "open net [$net getName]"
            incr open
        }
    }

    set handle [open $reports/final_route.rpt w]
    puts $handle "antenna_nets = $antenna"
    puts $handle "open_nets = $open"
    close $handle
}
