# ------------------------------------------------------------------
# bench_minutes.tcl   minutes spent on each bench in a sign-off run
# ------------------------------------------------------------------
# A run's time is taken from its folder: cells.spice is written as the
# run starts, and run.log, or post.log where a post script ran, or
# command.log for a command bench, last.
set top [lindex $argv 0]
if {$top eq "" || ![file isdirectory $top]} {
    puts stderr "bench_minutes: no sign-off folder '$top'"
    exit 1
}

set totals [dict create]
set unfinished {}
foreach start [glob -nocomplain -directory $top -- */spec/*/*/cells.spice] {
    set folder [file dirname $start]
    set bench [file tail [file dirname $folder]]
    set stop ""
    foreach last {post.log run.log command.log} {
        if {[file exists [file join $folder $last]]} {
            set stop [file mtime [file join $folder $last]]
            break
        }
    }
    if {$stop eq ""} {
        lappend unfinished $folder
        continue
    }
    set minutes [expr {($stop - [file mtime $start]) / 60.0}]
    dict update totals $bench entry {
        if {![info exists entry]} {
            set entry {0 0.0 0.0}
        }
        lassign $entry runs sum longest
        set entry [list [incr runs] [expr {$sum + $minutes}] [expr {max($longest, $minutes)}]]
    }
}
if {[dict size $totals] == 0 && [llength $unfinished] == 0} {
    puts stderr "bench_minutes: no bench runs under $top"
    exit 1
}

puts [format "%-12s %5s %12s %12s" bench runs "CPU minutes" "longest run"]
dict for {bench entry} [lsort -stride 2 $totals] {
    lassign $entry runs sum longest
    puts [format "%-12s %5d %12.1f %12.1f" $bench $runs $sum $longest]
}

# A failed sign-off can leave runs without a log. They are listed after
# the table and fail the script.
foreach folder [lsort $unfinished] {
    puts stderr "bench_minutes: $folder has no log, so its run did not finish"
}
exit [expr {[llength $unfinished] > 0}]
