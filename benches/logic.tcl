#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# logic.tcl   Icarus logic bench and reset test of the sequencer
# ------------------------------------------------------------------
# usage: tclsh benches/logic.tcl [CHANNEL]   from the project root

namespace eval logic {
    variable channel model/channel.sv
    variable bench   {rtl/sequencer.sv model/trim_dac.sv model/comparator.sv CHANNEL tests/logic/logic_bench.sv}
    variable reset   {rtl/sequencer.sv tests/rtl/ideal_channel.sv tests/rtl/reset_test.sv}
}

# ------------------------------------------------------------------
# Reading the output
# ------------------------------------------------------------------
# A figure must be printed exactly once, as a whole count.
proc logic::figure {output name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $output]
    if {[llength $lines] == 0} {
        error "logic: $name was not printed"
    }
    if {[llength $lines] > 1} {
        error "logic: $name was printed [llength $lines] times"
    }
    if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "logic: '[string trim [lindex $lines 0]]' is not a count"
    }
    return [scan $value %d]
}

# failed checks of a test that ends on "P passed, F failed, K known misses"
proc logic::failed {output} {
    set lines [regexp -all -inline -line {^\d+ passed, \d+ failed, \d+ known misses$} $output]
    if {[llength $lines] != 1} {
        error "logic: the test printed [llength $lines] result lines, not one"
    }
    regexp {^\d+ passed, (\d+) failed} [lindex $lines 0] -> count
    return [scan $count %d]
}

# ------------------------------------------------------------------
# Running Icarus
# ------------------------------------------------------------------
proc logic::run {args} {
    set status 0
    if {[catch {exec -ignorestderr {*}$args << "" 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $status $output]
}

# Compiles and runs one bench in folder and returns what it printed. The
# log is kept in the folder.
proc logic::icarus {name folder sources {include {}}} {
    set image [file join $folder $name.vvp]
    set options [list -g2012 -o $image]
    if {$include ne ""} {
        lappend options -I $include
    }
    lassign [run iverilog {*}$options {*}$sources] status output
    if {$status != 0} {
        error "logic: $name does not compile\n$output"
    }
    lassign [run vvp -n $image] status output
    set log [open [file join $folder $name.log] w]
    puts -nonewline $log $output
    close $log
    if {$status != 0} {
        error "logic: $name exited with $status, see [file join $folder $name.log]"
    }
    return $output
}

# lines that a reader of the sign-off log needs
proc logic::report {name output} {
    foreach line [split $output "\n"] {
        if {[regexp {^(FAIL|MISS|FIXED) } $line]} {
            puts "$name: $line"
        }
    }
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
proc logic::main {arguments} {
    variable channel
    variable bench
    variable reset
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/logic.tcl \[CHANNEL\]"
    }
    if {[llength $arguments] == 1} {
        set channel [lindex $arguments 0]
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic/bench"}]
    file mkdir $folder

    set output [icarus logic_bench $folder [string map [list CHANNEL $channel] $bench]]
    report logic_bench $output
    set bench_failures [figure $output failures]
    regexp -line {^logic bench: .*$} $output summary
    puts [expr {[info exists summary] ? $summary : "logic bench: no summary line"}]

    set output [icarus reset_test $folder $reset tests/rtl]
    report reset_test $output
    set unknowns [figure $output reset_unknowns]
    set reset_failures [failed $output]
    puts "reset test: $reset_failures failed checks, $unknowns unknown outputs after reset"

    # Every failed check of both benches counts.
    puts "failures = [expr {$bench_failures + $reset_failures}]"
    puts "reset_unknowns = $unknowns"
}

if {[info script] eq $::argv0} {
    if {[catch {logic::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
