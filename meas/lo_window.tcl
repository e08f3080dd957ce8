# ------------------------------------------------------------------
# lo_window.tcl   LO gate windows, overlap and I/Q skew
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval lo_window {
    # path, rf-side gate, output-side gate, in the order the windows open
    variable paths {
        ip g0   g270
        qp g90  g0
        in g180 g90
        qn g270 g180
    }
}

# ------------------------------------------------------------------
# Gate intervals
# ------------------------------------------------------------------
# Whole intervals above level, each from a rising to a falling crossing
proc lo_window::high_intervals {times values level name} {
    set intervals {}
    set rise ""
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$previous_value < $level && $value >= $level} {
                set rise [lo_window::interpolate $previous_time $previous_value $time $value $level]
            } elseif {$previous_value >= $level && $value < $level && $rise ne ""} {
                lappend intervals [list $rise [lo_window::interpolate $previous_time $previous_value $time $value $level]]
                set rise ""
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $intervals] < 2} {
        error "lo_window: gate $name is above $level V for [llength $intervals] whole intervals, at least 2 needed"
    }
    return $intervals
}

proc lo_window::interpolate {t0 v0 t1 v1 level} {
    expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}
}

# Time in which an interval of each list holds at once
proc lo_window::intersect {first second} {
    set result {}
    foreach a $first {
        lassign $a a_start a_stop
        foreach b $second {
            lassign $b b_start b_stop
            set start [expr {max($a_start, $b_start)}]
            set stop [expr {min($a_stop, $b_stop)}]
            if {$stop > $start} {
                lappend result [list $start $stop]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Windows and overlap
# ------------------------------------------------------------------
proc lo_window::measure {record_path stimulus_path} {
    variable paths
    set stimulus [record::settings $stimulus_path]
    set period [expr {1.0 / [record::setting $stimulus lo_frequency]}]
    set level [record::setting $stimulus threshold]

    set columns [record::load $record_path]
    set times [record::column $columns time]
    set values [dict create]
    foreach name {g0 g90 g180 g270} {
        dict set values $name [record::column $columns $name]
    }

    set gates [dict create]
    set high_cases {}
    foreach name {g0 g90 g180 g270} {
        set intervals [lo_window::high_intervals $times [dict get $values $name] $level $name]
        dict set gates $name $intervals
        foreach interval $intervals {
            lappend high_cases $name [expr {100.0 * ([lindex $interval 1] - [lindex $interval 0]) / $period}]
        }
    }

    # every window of every path, in time order
    set windows {}
    set window_cases {}
    foreach {path rf_gate out_gate} $paths {
        set found [lo_window::intersect [dict get $gates $rf_gate] [dict get $gates $out_gate]]
        if {[llength $found] == 0} {
            error "lo_window: path $path never conducts"
        }
        foreach window $found {
            lassign $window start stop
            lappend windows [list $start $stop $path]
            lappend window_cases $path [expr {100.0 * ($stop - $start) / $period}]
        }
    }
    set windows [lsort -real -index 0 $windows]

    # each window must be followed by the next path in turn
    set order {}
    foreach {path rf_gate out_gate} $paths {
        lappend order $path
    }
    set overlap_cases {}
    foreach previous [lrange $windows 0 end-1] next [lrange $windows 1 end] {
        set expected [lindex $order [expr {([lsearch $order [lindex $previous 2]] + 1) % 4}]]
        if {[lindex $next 2] ne $expected} {
            error "lo_window: window of [lindex $next 2] follows [lindex $previous 2], expected $expected"
        }
        lappend overlap_cases "[lindex $previous 2]-[lindex $next 2]" \
            [expr {1e12 * ([lindex $previous 1] - [lindex $next 0])}]
    }

    return [dict create \
        lo_mhz        [expr {1e-6 / $period}] \
        window_pct    [lindex [pick::worst max $window_cases] 1] \
        overlap_ps    [lindex [pick::worst max $overlap_cases] 1] \
        gate_high_pct [lindex [pick::worst max $high_cases] 1] \
        iq_skew_ps    [lo_window::iq_skew $windows $period]]
}

# ------------------------------------------------------------------
# I/Q timing
# ------------------------------------------------------------------
# The I window centre is the mean of the I+ centre and the I- centre
# half a period back, and Q likewise. The skew is the Q centre less the
# I centre less a quarter period, so a late Q reads positive, and it is
# worked out for each I+, Q+, I-, Q- run of windows. The case of largest
# magnitude is returned with its sign.
proc lo_window::iq_skew {windows period} {
    set cases {}
    set count [llength $windows]
    for {set n 0} {$n + 3 < $count} {incr n} {
        if {[lindex $windows $n 2] ne "ip"} {
            continue
        }
        set centres {}
        foreach window [lrange $windows $n [expr {$n + 3}]] {
            lappend centres [expr {0.5 * ([lindex $window 0] + [lindex $window 1])}]
        }
        lassign $centres ip qp in qn
        set centre_i [expr {0.5 * ($ip + $in - 0.5 * $period)}]
        set centre_q [expr {0.5 * ($qp + $qn - 0.5 * $period)}]
        lappend cases [expr {1e12 * ($centre_q - $centre_i - 0.25 * $period)}]
    }
    if {[llength $cases] == 0} {
        error "lo_window: no whole run of I+, Q+, I- and Q- windows for the I/Q skew"
    }
    set worst [lindex $cases 0]
    foreach skew $cases {
        if {abs($skew) > abs($worst)} {
            set worst $skew
        }
    }
    return $worst
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [lo_window::measure [file join $folder lo_window.txt] [file join $folder lo_window_stimulus.txt]]
    record::figures $figures
}
