#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# filter_liberty.tcl   Liberty library cut to a list of cells
# ------------------------------------------------------------------
# usage: tclsh scripts/filter_liberty.tcl LIBERTY CELLS OUTPUT

proc read_names {path} {
    set channel [open $path]
    set names {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line ne ""} {
            lappend names $line
        }
    }
    close $channel
    return $names
}

proc filter {liberty names} {
    set kept {}
    set found {}
    set depth 0
    set keep 1
    foreach line [split $liberty "\n"] {
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
            set keep [expr {$name in $names}]
            if {$keep} {
                lappend found $name
            }
        }
        set opened [regexp -all {\{} $line]
        set closed [regexp -all {\}} $line]
        if {$keep || ($depth + $opened - $closed) < 1} {
            lappend kept $line
        }
        incr depth [expr {$opened - $closed}]
        if {$depth <= 1} {
            set keep 1
        }
    }
    foreach name $names {
        if {$name ni $found} {
            error "cell $name is not in the Liberty library"
        }
    }
    return [join $kept "\n"]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh filter_liberty.tcl LIBERTY CELLS OUTPUT"
        exit 2
    }
    lassign $::argv liberty_path cells_path output_path
    set channel [open $liberty_path]
    set liberty [read $channel]
    close $channel
    set channel [open $output_path w]
    puts -nonewline $channel [filter $liberty [read_names $cells_path]]
    close $channel
}
