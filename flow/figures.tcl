# ------------------------------------------------------------------
# figures.tcl   route violations and worst slack from flow reports
# ------------------------------------------------------------------
namespace eval flow {
    variable corners {slow fast}
}

proc flow::read_report {path} {
    if {![file exists $path]} {
        error "flow report $path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------
# Each path of report_checks ends on "SLACK slack (MET)" or "(VIOLATED)".
# A slack whose sign disagrees with its word is taken as garbled.
proc flow::slack {path} {
    set text [flow::read_report $path]
    if {[string match "*No paths found*" $text]} {
        error "flow report $path: no paths found"
    }

    set slacks {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {![string match "*slack*" $line]} continue
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "flow report $path: line $number is not a slack line: [string trim $line]"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "flow report $path: line $number, slack '$value' is not a number"
        }
        if {($state eq "MET") != ($value >= 0)} {
            error "flow report $path: line $number, slack $value is marked $state"
        }
        lappend slacks $value
    }

    set starts [regexp -all -line {^Startpoint: } $text]
    if {[llength $slacks] == 0} {
        error "flow report $path: no slack"
    }
    if {$starts != [llength $slacks]} {
        error "flow report $path: $starts paths but [llength $slacks] slacks (truncated or garbled)"
    }
    tcl::mathfunc::min {*}$slacks
}

# worst over the corners' reports of one kind (setup or hold)
proc flow::worst {folder kind} {
    variable corners
    set slacks {}
    foreach corner $corners {
        lappend slacks [flow::slack [file join $folder final_${kind}_$corner.rpt]]
    }
    tcl::mathfunc::min {*}$slacks
}

# ------------------------------------------------------------------
# Route
# ------------------------------------------------------------------
# A detailed-route DRC report lists each marker as "violation type: X"
# with its indented sources and box. An empty report has no marker.
proc flow::markers {path} {
    set text [flow::read_report $path]
    set count 0
    set open ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open ne ""} {
                error "flow report $path: marker at line $open has no box"
            }
            set open $number
            incr count
        } elseif {[regexp {^\s+bbox = \(.*\) on Layer \S+} $line]} {
            set open ""
        } elseif {![regexp {^\s+\S} $line]} {
            error "flow report $path: line $number is not part of a marker: [string trim $line]"
        }
    }
    if {$open ne ""} {
        error "flow report $path: marker at line $open has no box"
    }
    return $count
}

# A KLayout report database lists each DRC fault as an item.
proc flow::items {path} {
    set text [flow::read_report $path]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow report $path: not a whole KLayout report database"
    }
    set opened [regexp -all {<item>} $text]
    set closed [regexp -all {</item>} $text]
    if {$opened != $closed} {
        error "flow report $path: $opened items opened but $closed closed"
    }
    return $opened
}

# "name = count" lines written by report.tcl
proc flow::counts {path names} {
    set text [flow::read_report $path]
    set found [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is digit -strict $value]} {
            error "flow report $path: line $number is not a count: [string trim $line]"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "flow report $path: no count of $name"
        }
    }
    return $found
}

# DRC markers after detailed route and on the final database, faults
# of the KLayout deck on the GDS, antenna violations and open nets, all
# added together
proc flow::violations {folder} {
    set route [flow::counts [file join $folder final_route.rpt] {antenna_nets open_nets}]
    expr {[flow::markers [file join $folder 5_route_drc.rpt]] \
        + [flow::markers [file join $folder final_drc.rpt]] \
        + [flow::items [file join $folder 6_drc.lyrdb]] \
        + [dict get $route antenna_nets] + [dict get $route open_nets]}
}

proc flow::figures {folder} {
    dict create \
        route_violations [flow::violations $folder] \
        setup_slack_ns   [flow::worst $folder setup] \
        hold_slack_ns    [flow::worst $folder hold]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[info script] eq $::argv0} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh figures.tcl REPORTS"
        exit 1
    }
    if {[catch {flow::figures [lindex $::argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
