#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# records.tcl   crossings and long records kept in doc/
# ------------------------------------------------------------------
# usage: tclsh scripts/records.tcl crossings|duty|ramp OUTPUT [BENCH ...]
# from the project root; RECORDS_JOBS, where set, caps the simulations
# that run at once (signoff sim -j)

set config records/records.toml

# shortest bench of each block, at the crossings of the ranges
set kinds {
    crossings {
        title   "pickup_mixer crossings"
        what    "Each block's shortest bench was run"
        where   "at the crossings of the specification's ranges listed in"
        corners {ss_hot_low ff_cold_high ff_hot_low tt_hot_low ss_hot_passives_low ss_cold_passives_low ff_hot_passives_high}
        benches {
            lo_window  {lo_rail, lo_chain, mixer_core}
            tia_loop   tia
            cm_loop    tia
            trim       trim_dac
            comparator comparator
            startup    bias
            vcm_loop   bias
        }
    }
    duty {
        title   "pickup_mixer LO duty crossings"
        what    "The LO window bench was run with each LO phase at 48% and 52% duty"
        where   "at the specification's corners, as in"
        corners {typical slow_cold fast_hot}
        at      {duty {0.48 0.52}}
        benches {
            lo_window {lo_rail, lo_chain, mixer_core}
        }
    }
    ramp {
        title   "pickup_mixer supply ramp with pd low"
        what    "The gate-level supply-ramp record was run"
        where   "at the specification's corners, as in"
        corners {typical slow_cold fast_hot}
        benches {
            vdd_ramp {whole macro, gates view of the sequencer}
        }
    }
}

proc run_bench {bench corners at} {
    global config
    set command [list signoff sim $config $bench --corner [join $corners ,] --samples 0]
    if {[info exists ::env(RECORDS_JOBS)]} {
        lappend command -j $::env(RECORDS_JOBS)
    }
    if {[llength $at]} {
        lassign $at name values
        lappend command --at $name=[join $values ,]
    }
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    return [list $status $output]
}

# Figures and row verdicts of one case (a corner, or a corner and a
# setting), read from what signoff sim printed
proc case_lines {output bench case} {
    set figures ""
    set rows {}
    set quoted [string map {. \\. ( \\( ) \\)} $case]
    foreach line [split $output "\n"] {
        if {[regexp "^$bench $quoted: (.*)$" $line -> found]} {
            set figures $found
        } elseif {[regexp "^row (\\S+), (.*) at ${quoted}(;|\$)" $line -> row verdict]} {
            lappend rows "$row $verdict"
        }
    }
    return [list $figures $rows]
}

lassign $::argv kind output_path
if {![dict exists $kinds $kind] || $output_path eq ""} {
    puts stderr "usage: tclsh scripts/records.tcl crossings|duty|ramp OUTPUT \[BENCH ...\]"
    exit 2
}
set chosen [lrange $::argv 2 end]
set at {}
dict with kinds $kind {}
set cases {}
foreach corner $corners {
    if {[llength $at]} {
        lassign $at name values
        foreach value $values {
            lappend cases "$corner $name=$value"
        }
    } else {
        lappend cases $corner
    }
}

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- xschem spice rtl benches meas records]] ne "" ? " with uncommitted changes" : ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# Sections of the benches not chosen are kept from the last output, each
# with the circuit it was run on. An output from before the sections
# named their circuit names it once in its introduction.
proc old_sections {path benches} {
    set sections [dict create]
    if {![file exists $path]} {
        return $sections
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set circuit ""
    if {[regexp {on the circuit of (commit \S+( with uncommitted changes)? \(\d{4}-\d\d-\d\d\)),} [join $lines " "] -> found]} {
        set circuit $found
    }
    set current ""
    foreach line $lines next [lrange $lines 1 end] {
        set heading ""
        foreach {bench blocks} $benches {
            if {$line eq "$bench ($blocks)" && [string match ---* $next]} {
                set heading $bench
            }
        }
        if {$heading ne ""} {
            set current $heading
            dict set sections $current {}
        }
        if {$current ne ""} {
            dict lappend sections $current $line
        }
    }
    dict for {bench section} $sections {
        while {[llength $section] && [lindex $section end] eq ""} {
            set section [lrange $section 0 end-1]
        }
        if {$circuit ne "" && ![string match "Circuit of *" [lindex $section 3]]} {
            set section [linsert $section 3 "Circuit of $circuit." ""]
        }
        dict set sections $bench [concat $section [list ""]]
    }
    return $sections
}
set kept [expr {[llength $chosen] ? [old_sections $output_path $benches] : [dict create]}]

set text {}
lappend text ".. Generated by scripts/records.tcl (make $kind); do not edit."
lappend text ""
lappend text [string repeat = [string length $title]]
lappend text $title
lappend text [string repeat = [string length $title]]
lappend text ""
lappend text "$what by \"signoff sim $config BENCH --corner ... --samples 0\""
lappend text "$where $config, on the circuit named under each"
lappend text "bench. Every figure is kept, and a run that failed is listed with what"
lappend text "it printed."
lappend text ""

set failures 0
foreach {bench blocks} $benches {
    if {[llength $chosen] && $bench ni $chosen} {
        if {[dict exists $kept $bench]} {
            lappend text {*}[dict get $kept $bench]
        } else {
            lappend text "$bench ($blocks)"
            lappend text [string repeat - [string length "$bench ($blocks)"]]
            lappend text ""
            lappend text "Not run."
            lappend text ""
        }
        continue
    }
    puts "$kind: $bench"
    lassign [run_bench $bench $corners $at] status output
    lappend text "$bench ($blocks)"
    lappend text [string repeat - [string length "$bench ($blocks)"]]
    lappend text ""
    lappend text "Circuit of commit $commit$dirty ($date)."
    lappend text ""
    foreach case $cases {
        lassign [case_lines $output $bench $case] figures rows
        if {$figures eq ""} {
            incr failures
            set figures "no figures: the run failed"
        }
        lappend text "- $case: $figures"
        foreach row $rows {
            lappend text "  row $row"
        }
    }
    if {$status != 0} {
        incr failures
        lappend text ""
        lappend text "signoff sim exited with an error. Its last lines:"
        lappend text ""
        lappend text "::"
        lappend text ""
        foreach line [lrange [split [string trim $output] "\n"] end-5 end] {
            lappend text "   $line"
        }
    }
    lappend text ""
}

set handle [open $output_path w]
puts -nonewline $handle [join $text "\n"]
close $handle
puts "$kind: written to $output_path, $failures runs without figures"
