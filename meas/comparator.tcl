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
    } message]} {
        puts stderr $message
        exit 1
    }
    record::figure offset_mv [expr {$offset * 1e3}]
    record::figure kickback_mv [expr {$peak * 1e3}]
}
