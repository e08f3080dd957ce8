# ------------------------------------------------------------------
# comparator.tcl   comparator offset from the bisection record
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval comparator {
    # widest final bracket accepted, volts
    variable resolution 50e-6
}

# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------
# The trip point lies between the highest trial that decided 0 and
# the lowest that decided 1; every 0 must lie below every 1.
proc comparator::offset {columns} {
    variable resolution
    set trials [record::column $columns trial]
    set decisions [record::column $columns decision]

    set low ""
    set high ""
    foreach trial $trials decision $decisions {
        if {$decision != 0 && $decision != 1} {
            error "comparator: decision '$decision' at trial $trial is neither 0 nor 1"
        }
        if {$decision == 0 && ($low eq "" || $trial > $low)} {
            set low $trial
        }
        if {$decision == 1 && ($high eq "" || $trial < $high)} {
            set high $trial
        }
    }

    if {$low eq ""} {
        error "comparator: no trial decided 0, the search never flipped"
    }
    if {$high eq ""} {
        error "comparator: no trial decided 1, the search never flipped"
    }
    if {$low >= $high} {
        error "comparator: a 0 at [format %.4g [expr {$low * 1e3}]] mV lies above a 1 at [format %.4g [expr {$high * 1e3}]] mV"
    }
    if {$high - $low > $resolution} {
        error "comparator: final bracket [format %.4g [expr {($high - $low) * 1e3}]] mV is wider than [expr {$resolution * 1e3}] mV"
    }
    return [expr {0.5 * ($low + $high)}]
}

# Peak of the differential input away from its value before the clock
# edge, over the last trial
proc comparator::kickback {columns} {
    set times [record::column $columns time]
    set difference [signal::difference \
        [record::column $columns v(inp)] [record::column $columns v(inn)]]
    set settled [signal::value_at $times $difference 5e-9]
    set peak 0.0
    foreach value $difference {
        set peak [expr {max($peak, abs($value - $settled))}]
    }
    return $peak
}

# ------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------
# From the second rising clock edge to the output crossing mid-supply in
# the trial's direction. The output must hold the opposite decision
# just before that edge.
proc comparator::decision_time {columns direction} {
    set times [record::column $columns time]
    set clock [record::column $columns v(clk)]
    set out [record::column $columns v(out)]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]

    set first [signal::crossing $times $clock $half rise]
    set precharge [signal::crossing $times $clock $half fall $first]
    set second [signal::crossing $times $clock $half rise $precharge]
    set before [signal::value_at $times $out [expr {$second - 1e-9}]]
    if {($direction eq "rise" && $before > $half) || ($direction eq "fall" && $before < $half)} {
        error "comparator: the output sits at [format %.3f $before] V before the trial's edge, the opposite decision was not taken"
    }
    if {[catch {signal::crossing $times $out $half $direction $second} decided]} {
        error "comparator: the output never takes the trial's decision ($direction) after the edge at [format %.1f [expr {$second * 1e9}]] ns"
    }
    return [expr {$decided - $second}]
}

# Worse of the rising and falling decisions
proc comparator::decision {rise fall} {
    lindex [pick::worst max [list \
        rise [comparator::decision_time $rise rise] \
        fall [comparator::decision_time $fall fall]]] 1
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "comparator: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set search [record::load [file join $::env(SIGNOFF_DIR) search.txt]]
        set kick [record::load [file join $::env(SIGNOFF_DIR) kick.txt]]
        set offset [comparator::offset $search]
        set peak [comparator::kickback $kick]
        set decision [comparator::decision \
            [record::load [file join $::env(SIGNOFF_DIR) decide_rise.txt]] \
            [record::load [file join $::env(SIGNOFF_DIR) decide_fall.txt]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    record::figure offset_mv [expr {$offset * 1e3}]
    record::figure kickback_mv [expr {$peak * 1e3}]
    record::figure decision_ns [expr {$decision * 1e9}]
}
