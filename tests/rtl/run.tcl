#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# run.tcl   Icarus benches and ngspice decks of the sequencer
# ------------------------------------------------------------------
# usage: tclsh tests/rtl/run.tcl [NAME ...]   from the project root

set root       [pwd]
set here       tests/rtl
set work       build/logic/tests
set pdk_root   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set edge_one   312.5e-9
set period     62.5e-9

# ------------------------------------------------------------------
# Known answers of the ngspice decks
# ------------------------------------------------------------------
# For each deck, the rising clock edge after pd falls at which an output
# must cross mid-supply, and the level that a sampled output must hold.
set wake_edges {
    bias_on 2  hold_on 2  hold_off 18  cmp_first 19  cmp_last 29
    dac_on 30  lo_on 33  ready_on 35
}
# Codes after each trial and at the end, for the comparator patterns of
# the wake decks (I decides 1 0 1 0 1 0, Q 0 0 1 0 1 0).
set wake_codes {
    trial1 110000 010000  trial2 101000 011000  trial3 101100 010100
    trial4 101010 010110  trial5 101011 010101  final  101010 010101
}
set wake_levels {}
foreach {step code_i code_q} $wake_codes {
    foreach channel {i q} code [list $code_i $code_q] {
        foreach bit {5 4 3 2 1 0} level [split $code ""] {
            lappend wake_levels ${step}_t$channel$bit $level
        }
    }
}
set awake_levels {
    level_bias_en 1  level_hold 0  level_lo_en 1  level_dac_en 0  level_cmp_clk 0
    level_ti5 0  level_ti4 0  level_ti3 0  level_ti2 0  level_ti1 0  level_ti0 0
    level_tq5 0  level_tq4 0  level_tq3 0  level_tq2 0  level_tq1 0  level_tq0 0
    level_ready 1
}
set decks [dict create \
    cosim_smoke [list $wake_edges $wake_levels] \
    gates_smoke [list $wake_edges $wake_levels] \
    awake_smoke [list {} $awake_levels]]

# The gates add the delay of a kit flop and its load to each edge.
set latest 2e-9

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a command and return its exit code and output together.
proc run {args} {
    set status 0
    if {[catch {exec -ignorestderr {*}$args << "" 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $status $output]
}

proc seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ------------------------------------------------------------------
# Icarus benches
# ------------------------------------------------------------------
# Each bench ends with "P passed, F failed, K known misses". A bench that
# stops without that line has failed. Benches that look only at the ports
# run again on the synthesised netlist with the kit's functional models.
set gate_benches {reset_test search_test sequence_test stuck_test}

proc design {view} {
    global pdk_root
    if {$view eq "rtl"} {
        return rtl/sequencer.sv
    }
    set models $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    return [list -DFUNCTIONAL -DUNIT_DELAY=#1 $models/primitives.v $models/sky130_fd_sc_hd.v build/logic/sequencer_gates.v]
}

proc icarus {name view} {
    global here work
    set image $work/$name.$view.vvp
    lassign [run iverilog -g2012 -I $here -o $image {*}[design $view] $here/ideal_channel.sv $here/$name.sv] status output
    if {$status != 0} {
        return [list 0 1 0 "does not compile\n$output"]
    }
    lassign [run vvp -n $image] status output
    if {![regexp -line {^(\d+) passed, (\d+) failed, (\d+) known misses$} $output -> passed failed missed]} {
        return [list 0 1 0 "ended without a result\n$output"]
    }
    if {$status != 0} {
        incr failed
    }
    return [list $passed $failed $missed $output]
}

# ------------------------------------------------------------------
# ngspice decks
# ------------------------------------------------------------------
# $ROOT and $PDK_ROOT are written out as sign-off does, and the project's
# own includes are copied in so that the paths inside them change too.
# ngspice lowers the case of a d_cosim path, so the image is linked into
# the run folder under a lower-case name.
proc expand {path folder} {
    global root pdk_root
    set text [string map [list {$ROOT} $root {${ROOT}} $root {$PDK_ROOT} $pdk_root] [slurp $path]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file] && [string first $root/ $file] == 0} {
            lappend lines {*}[split [expand $file $folder] "\n"]
            continue
        }
        if {[regexp {^(.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> before image after]} {
            set link [file join $folder cosim.vvp]
            file delete $link
            file link -symbolic $link $image
            set line "$before./cosim.vvp$after"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc deck {name} {
    global here work decks latest edge_one period
    lassign [dict get $decks $name] edges levels
    set folder [file normalize $work/$name]
    file mkdir $folder
    spit $folder/.spiceinit "set ngbehavior=hsa\nset num_threads=1\n"
    spit $folder/run.spice [expand $here/$name.spice $folder]
    set start [pwd]
    cd $folder
    lassign [run nice ngspice -b run.spice] status output
    cd $start
    spit $folder/run.log $output

    set passed 0
    set failed 0
    set report {}
    if {$status != 0 || [regexp -line {^.*(Error|failed!).*$} $output problem]} {
        if {![info exists problem]} {
            set problem "ngspice exited with $status"
        }
        return [list 0 1 0 "ngspice: $problem, see $folder/run.log"]
    }
    foreach {figure edge} $edges {
        set expected [expr {$edge_one + ($edge - 1) * $period}]
        if {![regexp -line "^$figure\\s+=\\s+(\\S+)" $output -> value]} {
            incr failed
            lappend report "FAIL $figure was not measured"
        } elseif {$value < $expected || $value > $expected + $latest} {
            incr failed
            lappend report [format "FAIL %s at %.4f us, expected edge %d at %.4f us" $figure [expr {$value * 1e6}] $edge [expr {$expected * 1e6}]]
        } else {
            incr passed
            lappend report [format "%s at %.4f us, %.2f ns after edge %d" $figure [expr {$value * 1e6}] [expr {($value - $expected) * 1e9}] $edge]
        }
    }
    foreach {figure level} $levels {
        if {![regexp -line "^$figure\\s+=\\s+(\\S+)" $output -> value]} {
            incr failed
            lappend report "FAIL $figure was not measured"
        } elseif {($level && $value < 1.6) || (!$level && $value > 0.2)} {
            incr failed
            lappend report "FAIL $figure is $value V, expected [expr {$level ? {high} : {low}}]"
        } else {
            incr passed
        }
    }
    return [list $passed $failed 0 [join $report "\n"]]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[info script] eq $::argv0} {
    file mkdir $work
    set names {}
    foreach path [lsort [glob $here/*_test.sv]] {
        lappend names [file rootname [file tail $path]]
    }
    foreach name $gate_benches {
        lappend names $name:gates
    }
    lappend names {*}[dict keys $decks]
    if {[llength $::argv]} {
        set names $::argv
    }

    set passed 0
    set failed 0
    set missed 0
    foreach name $names {
        set start [clock milliseconds]
        lassign [split $name :] bench view
        if {[file exists $here/$bench.sv]} {
            set result [icarus $bench [expr {$view eq "" ? "rtl" : $view}]]
        } elseif {[file exists $here/$name.spice]} {
            set result [deck $name]
        } else {
            puts "no bench $name"
            exit 2
        }
        lassign $result bench_passed bench_failed bench_missed output
        puts "== $name ([seconds $start] s): $bench_passed passed, $bench_failed failed, $bench_missed known misses"
        foreach line [split $output "\n"] {
            if {$line ne "" && ![string match {*$finish called*} $line] && ![regexp {^\d+ passed} $line]} {
                puts "   $line"
            }
        }
        incr passed $bench_passed
        incr failed $bench_failed
        incr missed $bench_missed
    }
    if {$missed} {
        puts "$missed known misses, listed above"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
