# ------------------------------------------------------------------
# flow.test   flow figures on known reports
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow figures.tcl]
set cases [file join $root tests cases flow]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc text_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of known/ in which each named report takes the text given, or
# is left out where the text is "absent".
proc reports {name args} {
    set folder [makeDirectory $name]
    foreach path [glob -directory $::cases/known *] {
        file copy -force $path $folder
    }
    foreach {report text} $args {
        file delete [file join $folder $report]
        if {$text ne "absent"} {
            makeFile $text $report $folder
        }
    }
    return $folder
}

proc edited {report pattern replacement} {
    set text [text_of [file join $::cases known $report]]
    if {![regsub -- $pattern $text $replacement text]} {
        error "edited: '$pattern' is not in $report"
    }
    return $text
}

# ------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------
test flow-known "a clean route, setup worst at slow, hold worst at fast" -body {
    set figures [flow::figures $cases/known]
    list [dict get $figures route_violations] \
         [near [dict get $figures setup_slack_ns] 8.6376 1e-4] \
         [near [dict get $figures hold_slack_ns] 0.2691 1e-4]
} -result {0 1 1}

test flow-swapped "corners exchanged, the same worst slacks" -body {
    set folder [reports swapped \
        final_setup_slow.rpt [text_of $cases/known/final_setup_fast.rpt] \
        final_setup_fast.rpt [text_of $cases/known/final_setup_slow.rpt] \
        final_hold_slow.rpt  [text_of $cases/known/final_hold_fast.rpt] \
        final_hold_fast.rpt  [text_of $cases/known/final_hold_slow.rpt]]
    set figures [flow::figures $folder]
    list [near [dict get $figures setup_slack_ns] 8.6376 1e-4] \
         [near [dict get $figures hold_slack_ns] 0.2691 1e-4]
} -result {1 1}

test flow-groups "the least of the path groups, wherever it stands" -body {
    list [near [flow::slack $cases/known/final_setup_slow.rpt] 8.6376 1e-4] \
         [near [flow::slack $cases/known/final_setup_fast.rpt] 9.5360 1e-4] \
         [near [flow::slack $cases/known/final_hold_slow.rpt] 1.0068 1e-4] \
         [near [flow::slack $cases/known/final_hold_fast.rpt] 0.2691 1e-4]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# Misses
# ------------------------------------------------------------------
test flow-setup-miss "a 10 ns clock at slow gives the negative setup slack" -body {
    set folder [reports setup_miss final_setup_slow.rpt [text_of $cases/tight_setup_slow.rpt]]
    set figures [flow::figures $folder]
    list [near [dict get $figures setup_slack_ns] -43.6583 1e-4] \
         [near [dict get $figures hold_slack_ns] 0.2691 1e-4]
} -result {1 1}

test flow-hold-miss "early comparator decisions at fast give the negative hold slack" -body {
    set folder [reports hold_miss final_hold_fast.rpt [text_of $cases/tight_hold_fast.rpt]]
    set figures [flow::figures $folder]
    list [near [dict get $figures setup_slack_ns] 8.6376 1e-4] \
         [near [dict get $figures hold_slack_ns] -1.8558 1e-4]
} -result {1 1}

test flow-drc "markers of both DRC reports, antenna nets and open nets add up" -body {
    set moved [text_of $cases/moved_drc.rpt]
    list [flow::markers $cases/moved_drc.rpt] \
         [flow::violations [reports drc_final final_drc.rpt $moved]] \
         [flow::violations [reports drc_route 5_route_drc.rpt $moved]] \
         [flow::violations [reports drc_counts final_route.rpt "antenna_nets = 2\nopen_nets = 1"]]
} -result {9 9 9 3}

test flow-klayout "faults of the KLayout deck count" -body {
    list [flow::items $cases/known/6_drc.lyrdb] [flow::items $cases/narrow_drc.lyrdb] \
         [flow::violations [reports klayout 6_drc.lyrdb [text_of $cases/narrow_drc.lyrdb]]]
} -result {0 4 4}

# ------------------------------------------------------------------
# Broken reports
# ------------------------------------------------------------------
test flow-missing "a missing slack report fails" -body {
    flow::figures [reports missing final_hold_fast.rpt absent]
} -returnCodes error -match glob -result "*final_hold_fast.rpt: missing"

test flow-missing-drc "a missing router DRC report fails" -body {
    flow::figures [reports missing_drc 5_route_drc.rpt absent]
} -returnCodes error -match glob -result "*5_route_drc.rpt: missing"

test flow-missing-klayout "a missing KLayout report fails" -body {
    flow::figures [reports missing_klayout 6_drc.lyrdb absent]
} -returnCodes error -match glob -result "*6_drc.lyrdb: missing"

test flow-missing-count "a route report without the open nets fails" -body {
    flow::figures [reports missing_count final_route.rpt "antenna_nets = 0"]
} -returnCodes error -match glob -result "*no count of open_nets"

test flow-no-paths "a report with no paths fails" -body {
    flow::figures [reports no_paths final_hold_slow.rpt [text_of $cases/no_paths.rpt]]
} -returnCodes error -match glob -result "*final_hold_slow.rpt: no paths found"

test flow-garbled-slack "a word in place of a slack fails" -body {
    flow::figures [reports garbled final_setup_fast.rpt \
        [edited final_setup_fast.rpt {9\.5360} {9.5x60}]]
} -returnCodes error -match glob -result "*slack '9.5x60' is not a number"

test flow-garbled-word "a slack line with a garbled word fails" -body {
    flow::figures [reports garbled_word final_hold_fast.rpt \
        [edited final_hold_fast.rpt {0\.2691   slack} {0.2691   slak}]]
} -returnCodes error -match glob -result "*2 paths but 1 slacks*"

test flow-sign "a slack whose sign disagrees with its verdict fails" -body {
    flow::figures [reports sign final_setup_slow.rpt \
        [edited final_setup_slow.rpt {8\.6376   slack \(MET\)} {8.6376   slack (VIOLATED)}]]
} -returnCodes error -match glob -result "*slack 8.6376 is marked VIOLATED"

test flow-truncated "a report cut inside its last path fails" -body {
    set lines [split [text_of $cases/known/final_setup_slow.rpt] "\n"]
    flow::figures [reports truncated final_setup_slow.rpt [join [lrange $lines 0 70] "\n"]]
} -returnCodes error -match glob -result "*3 paths but 2 slacks*"

test flow-garbled-drc "a DRC report with a stray line fails" -body {
    set text [string map {"violation type: Min Area" "violation typo Min Area"} [text_of $cases/moved_drc.rpt]]
    flow::violations [reports garbled_drc final_drc.rpt $text]
} -returnCodes error -match glob -result "*is not part of a marker: violation typo Min Area"

test flow-cut-drc "a DRC report cut after a marker's sources fails" -body {
    set lines [split [text_of $cases/moved_drc.rpt] "\n"]
    flow::violations [reports cut_drc final_drc.rpt [join [lrange $lines 0 4] "\n"]]
} -returnCodes error -match glob -result "*marker at line 4 has no box"

test flow-cut-klayout "a KLayout report cut inside an item fails" -body {
    set text [text_of $cases/narrow_drc.lyrdb]
    set cut [string first "</item>" $text [expr {[string first "<item>" $text] + 1}]]
    flow::items [makeFile [string range $text 0 [expr {$cut - 1}]] cut.lyrdb]
} -returnCodes error -match glob -result "*not a whole KLayout report database"

test flow-open-klayout "a KLayout report with an item left open fails" -body {
    set text [text_of $cases/narrow_drc.lyrdb]
    set text [string replace $text [string first "</item>" $text] [expr {[string first "</item>" $text] + 6}] ""]
    flow::items [makeFile $text open.lyrdb]
} -returnCodes error -match glob -result "*4 items opened but 3 closed"

test flow-garbled-count "a count that is not a whole number fails" -body {
    flow::violations [reports garbled_count final_route.rpt "antenna_nets = two\nopen_nets = 0"]
} -returnCodes error -match glob -result "*line 1 is not a count: antenna_nets = two"

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
test flow-main "the script prints the three figures" -body {
    exec [info nameofexecutable] [file join $root flow figures.tcl] $cases/known
} -result "route_violations = 0\nsetup_slack_ns = 8.6376\nhold_slack_ns = 0.2691"

test flow-main-missing "the script exits non-zero on a missing folder" -body {
    list [catch {exec [info nameofexecutable] [file join $root flow figures.tcl] $cases/absent 2>@1} message] $message
} -match glob -result {1 {*final_route.rpt: missing*}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
