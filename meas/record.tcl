# ------------------------------------------------------------------
# record.tcl   ngspice wrdata records and signal measurements
# ------------------------------------------------------------------
# Records are written by the benches with wr_vecnames and
# wr_singlescale set: one header line of names, then one row of numbers
# for each point. A complex vector gives two columns of the same name,
# which are read as NAME:re and NAME:im.

namespace eval record {}
namespace eval signal {}
namespace eval pick {}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
# ngspice writes nan and inf for a failed point, which Tcl reads as doubles
proc record::finite {word} {
    expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}
}

proc record::load {path} {
    if {![file exists $path]} {
        error "record $path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "record $path: empty"
    }

    set names {}
    foreach name [lindex $lines 0] {
        if {[string is double -strict $name]} {
            error "record $path: no header line of names"
        }
        if {[llength $names] > 0 && [lindex $names end] eq $name} {
            lset names end "$name:re"
            lappend names "$name:im"
        } else {
            lappend names $name
        }
    }
    set width [llength $names]

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set rows 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "record $path: line $number has [llength $fields] fields, expected $width (truncated or garbled)"
        }
        foreach name $names field $fields {
            if {![record::finite $field]} {
                error "record $path: line $number: '$field' is not a number"
            }
            dict lappend columns $name [expr {double($field)}]
        }
        incr rows
    }
    if {$rows < 2} {
        error "record $path: $rows data rows, at least 2 needed"
    }
    return $columns
}

proc record::column {columns name} {
    if {![dict exists $columns $name]} {
        error "record: no column '$name' (has [join [dict keys $columns] {, }])"
    }
    return [dict get $columns $name]
}

# Stimulus settings, one "name value" pair a line, as a deck echoes them
proc record::settings {path} {
    if {![file exists $path]} {
        error "settings $path: missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle

    set settings [dict create]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![record::finite [lindex $fields 1]]} {
            error "settings $path: line $number is not a name and a number: '$line'"
        }
        dict set settings {*}$fields
    }
    return $settings
}

proc record::setting {settings name} {
    if {![dict exists $settings $name]} {
        error "settings: no '$name' (has [join [dict keys $settings] {, }])"
    }
    return [dict get $settings $name]
}

# Figures are printed as "name = value", the form the sign-off reads
proc record::figure {name value {format %.6g}} {
    if {![record::finite $value]} {
        error "figure $name: '$value' is not a number"
    }
    puts [format "%s = $format" $name $value]
}

proc record::figures {figures} {
    dict for {name value} $figures {
        record::figure $name $value
    }
}

# ------------------------------------------------------------------
# Signals on a non-uniform time grid
# ------------------------------------------------------------------
proc signal::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "signal: time $at outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Points of a record over [start, stop], with the ends interpolated
proc signal::window {times values start stop} {
    if {$stop <= $start} {
        error "signal: empty window $start to $stop"
    }
    set points [list [list $start [signal::value_at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [signal::value_at $times $values $stop]]
    return $points
}

# Trapezoidal integral of v(t) over [start, stop]
proc signal::integrate {times values start stop} {
    set sum 0.0
    set previous ""
    foreach point [signal::window $times $values $start $stop] {
        lassign $point t v
        if {$previous ne ""} {
            lassign $previous tp vp
            set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        }
        set previous [list $t $v]
    }
    return $sum
}

proc signal::mean {times values start stop} {
    return [expr {[signal::integrate $times $values $start $stop] / ($stop - $start)}]
}

# Least-squares fit of mean + ramp * (t - centre) / span
# + amplitude * cos(2 pi f t + phase) over [start, stop], with the rms
# residual. Each point is weighted by the time it stands for, because the
# simulator crowds its points round the LO edges.
proc signal::fit {times values frequency start stop} {
    set points [signal::window $times $values $start $stop]
    set count [llength $points]
    if {$count < 8} {
        error "fit: only $count points from $start to $stop"
    }

    set span   [expr {$stop - $start}]
    set centre [expr {0.5 * ($start + $stop)}]
    set omega  [expr {2.0 * acos(-1) * $frequency}]

    # normal equations from trapezoidal weights
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set right  [lrepeat 4 0.0]
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $points $n] t v
        set before [lindex $points [expr {max($n - 1, 0)}] 0]
        set after  [lindex $points [expr {min($n + 1, $count - 1)}] 0]
        set weight [expr {0.5 * ($after - $before)}]
        set basis [list 1.0 [expr {($t - $centre) / $span}] \
            [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        lappend rows [list $weight $v $basis]
        for {set j 0} {$j < 4} {incr j} {
            set bj [lindex $basis $j]
            lset right $j [expr {[lindex $right $j] + $weight * $bj * $v}]
            for {set k $j} {$k < 4} {incr k} {
                lset matrix $j $k [expr {[lindex $matrix $j $k] + $weight * $bj * [lindex $basis $k]}]
            }
        }
    }
    for {set j 1} {$j < 4} {incr j} {
        for {set k 0} {$k < $j} {incr k} {
            lset matrix $j $k [lindex $matrix $k $j]
        }
    }
    set terms [signal::solve $matrix $right]
    lassign $terms mean ramp a b

    # residual
    set sum 0.0
    foreach row $rows {
        lassign $row weight v basis
        set model 0.0
        foreach term $terms value $basis {
            set model [expr {$model + $term * $value}]
        }
        set sum [expr {$sum + $weight * ($v - $model) ** 2}]
    }

    return [dict create \
        mean      $mean \
        ramp      $ramp \
        amplitude [expr {hypot($a, $b)}] \
        phase     [expr {atan2(-$b, $a) * 180.0 / acos(-1)}] \
        residual  [expr {sqrt($sum / $span)}]]
}

# Gaussian elimination with partial pivoting
proc signal::solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "fit: the terms cannot be told apart over the window"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Time of the first crossing of level, rising or falling, after time after
proc signal::crossing {times values level direction {after -1e300}} {
    if {$direction ni {rise fall}} {
        error "crossing: direction must be rise or fall, not '$direction'"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $after} {
            set up   [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set share [expr {double($level - $previous_value) / ($value - $previous_value)}]
                return [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "crossing: the signal never crosses $level ($direction) after $after s"
}

proc signal::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Wrap a phase in degrees into (-180, 180]
proc signal::wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped <= 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# ------------------------------------------------------------------
# Worst of several cases
# ------------------------------------------------------------------
# Each case is a name and a value; the worst pair is returned, where
# worst is the lowest value for "min" and the highest for "max"
proc pick::worst {direction cases} {
    if {$direction ni {min max}} {
        error "pick: direction must be min or max, not '$direction'"
    }
    if {[llength $cases] == 0 || [llength $cases] % 2} {
        error "pick: cases must be name and value pairs"
    }
    set worst ""
    foreach {name value} $cases {
        if {![string is double -strict $value]} {
            error "pick: case $name has no value"
        }
        if {$worst eq ""
            || ($direction eq "min" && $value < [lindex $worst 1])
            || ($direction eq "max" && $value > [lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}
