#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# tables.tcl   data tables behind the datasheet plots
# ------------------------------------------------------------------
# usage, from the project root:
#   tclsh scripts/tables.tcl figures LOG PREFIX NAME ... >TABLE
#   tclsh scripts/tables.tcl figures-at LOG PREFIX SETTING NAME ... >TABLE
#   tclsh scripts/tables.tcl record RST HEADING NAME ... >TABLE
#   tclsh scripts/tables.tcl check TABLE NAME ...

namespace eval table {}

# A table is a dict of the column names and the rows. Blank lines are
# skipped, and any other line that does not hold one number for each
# name is an error.
proc table::load {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            foreach field $fields {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $field]} {
                    error "table: $path line $number: '$field' is no column name, and a table begins with its names"
                }
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "table: $path line $number: [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "table: $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $names]} {
        error "table: $path is empty"
    }
    if {![llength $rows]} {
        error "table: $path has no rows"
    }
    return [dict create names $names rows $rows]
}

# gnuplot only warns about a column it cannot find and draws the rest,
# so every column a plot reads is looked up here first.
proc table::check {path names} {
    set table [table::load $path]
    foreach name $names {
        if {[lsearch -exact [dict get $table names] $name] < 0} {
            error "table: $path has no column $name (it has [join [dict get $table names] {, }])"
        }
    }
    return "table: $path, [llength [dict get $table rows]] rows"
}

# Figures that signoff sim printed, one line for each case, as in
# "gain typical fif=2e6: conv_gain_db=11.2, gain_i_db=11.3". The swept
# setting, when there is one, becomes the first column. signoff sim
# prints the settings in alphabetical order, and those after the swept
# one (flo=868300000.0 after fif) must be the same on every line.
#
# select, where given, is one setting NAME=VALUE that a line must carry
# to be read, and is then taken out of it, or NAME=none for the lines
# that carry no NAME; the other lines are skipped. It reads one band of
# a run that holds both.
proc table::figures {log prefix names {select ""}} {
    set select_name ""
    if {$select ne "" && ![regexp {^(\w+)=(\S+)$} $select -> select_name select_value]} {
        error "figures: '$select' is not a setting NAME=VALUE or NAME=none"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set sweep ""
    set fixed ""
    set rows {}
    foreach line [split $text "\n"] {
        if {[string first "$prefix" $line] != 0} {
            continue
        }
        set rest [string range $line [string length $prefix] end]
        if {![regexp {^((?: \w+=[^:\s]+)*): (.*)$} $rest -> settings list]} {
            continue
        }
        if {$select_name ne ""} {
            set kept {}
            set found ""
            foreach word $settings {
                lassign [split $word =] name value
                if {$name eq $select_name} {
                    set found $value
                } else {
                    lappend kept $word
                }
            }
            if {$select_value eq "none" ? $found ne "" : $found ne $select_value} {
                continue
            }
            set settings $kept
        }
        set setting ""
        set value ""
        set others [lrange $settings 1 end]
        if {[llength $settings]} {
            lassign [split [lindex $settings 0] =] setting value
        }
        if {$sweep eq "" && ![llength $rows]} {
            set sweep $setting
            set fixed $others
        } elseif {$setting ne $sweep} {
            error "figures: $log mixes the settings '$sweep' and '$setting' after '$prefix'"
        } elseif {$others ne $fixed} {
            error "figures: $log mixes the settings '[join $fixed]' and '[join $others]' after '$prefix'"
        }
        set figures [dict create]
        foreach word [split $list ","] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $word -> name figure]} {
                dict set figures $name $figure
            }
        }
        set row {}
        if {$sweep ne ""} {
            if {![string is double -strict $value]} {
                error "figures: $log: $sweep=$value is not a number"
            }
            lappend row $value
        }
        foreach name $names {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "figures: $log: '$line' has no figure $name"
            }
            lappend row [dict get $figures $name]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "figures: $log has no line of figures that begins '$prefix'"
    }
    if {$sweep ne ""} {
        set rows [lsort -real -index 0 $rows]
        set names [linsert $names 0 $sweep]
    }
    return [join [lmap row [concat [list $names] $rows] {join $row " "}] "\n"]
}

# Columns of a reStructuredText simple table under a numbered heading,
# named by their titles in lower case with every other character run
# taken as an underscore ("aoc (mV)" is aoc_mv). Every cell asked for
# must hold a number.
proc table::record {path heading names} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set start [lsearch -exact $lines $heading]
    if {$start < 0 || ![regexp {^=+$} [lindex $lines $start+1]]} {
        error "record: $path has no heading '$heading'"
    }
    set rules {}
    for {set n [expr {$start + 2}]} {$n < [llength $lines] && [llength $rules] < 3} {incr n} {
        set line [lindex $lines $n]
        if {[regexp {^=+( +=+)*$} $line]} {
            lappend rules $n
        } elseif {![llength $rules] && [string trim $line] ne "" && [regexp {^=+$} [lindex $lines $n+1]]} {
            break
        }
    }
    if {[llength $rules] < 3} {
        error "record: $path has no table under '$heading'"
    }
    lassign $rules top middle bottom

    set spans [regexp -all -indices -inline {=+} [lindex $lines $top]]
    set titles {}
    foreach span $spans {
        lassign $span first last
        set title [string tolower [string trim [string range [lindex $lines $top+1] $first $last]]]
        lappend titles [string trim [regsub -all {[^a-z0-9]+} $title _] _]
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $titles $name]
        if {$index < 0} {
            error "record: the table under '$heading' in $path has no column $name (it has [join $titles {, }])"
        }
        lappend columns $index
    }

    set rows {}
    for {set n [expr {$middle + 1}]} {$n < $bottom} {incr n} {
        set line [lindex $lines $n]
        set row {}
        foreach index $columns name $names {
            # the last column runs to the end of the line
            lassign [lindex $spans $index] first last
            if {$index == [llength $spans] - 1} {
                set last end
            }
            set cell [string trim [string range $line $first $last]]
            if {![string is double -strict $cell]} {
                error "record: $path line [expr {$n + 1}]: column $name holds '$cell', not a number"
            }
            lappend row $cell
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "record: the table under '$heading' in $path has no rows"
    }
    return [join [lmap row [concat [list $names] $rows] {join $row " "}] "\n"]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set arguments [lassign $::argv command]
    set usage "usage: tclsh scripts/tables.tcl figures LOG PREFIX NAME ... | figures-at LOG PREFIX NAME=VALUE|NAME=none NAME ... | record RST HEADING NAME ... | check TABLE NAME ..."
    if {[catch {
        switch -- $command {
            figures {
                if {[llength $arguments] < 3} {
                    error $usage
                }
                puts [table::figures [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
            }
            figures-at {
                if {[llength $arguments] < 4} {
                    error $usage
                }
                puts [table::figures [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 3 end] [lindex $arguments 2]]
            }
            record {
                if {[llength $arguments] < 3} {
                    error $usage
                }
                puts [table::record [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
            }
            check {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                puts [table::check [lindex $arguments 0] [lrange $arguments 1 end]]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
