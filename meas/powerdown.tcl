# ------------------------------------------------------------------
# powerdown.tcl   supply current in power-down
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval powerdown {
    # The sequence takes 35 clock cycles. The gate-level view woke in 33.7
    # at typical, since the clock's phase at pd falling moves the count
    # by up to one cycle.
    variable shortest_cycles 33
}

# The macro must have woken before pd rose, or the figure would be that
# of a macro that never left power-down. A wake-up shorter than the
# sequence is a step counter that jumped, which coarse time steps caused
# in the gate-level view.
proc powerdown::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set supply  [record::setting $stimulus supply]
    set pd_rise [record::setting $stimulus pd_rise]
    set current [record::setting $stimulus supply_current]
    set clock_frequency [record::setting $stimulus clock_frequency]
    variable shortest_cycles

    set columns [record::load $record_path]
    set times [record::column $columns time]
    set half [expr {$supply / 2.0}]
    set pd_fall [signal::crossing $times [record::column $columns pd] $half fall]
    set ready [signal::crossing $times [record::column $columns ready] $half rise $pd_fall]
    if {$ready > $pd_rise} {
        error "powerdown: ready rose at [format %.2f [expr {$ready * 1e6}]] us, after pd rose"
    }
    set cycles [expr {($ready - $pd_fall) * $clock_frequency}]
    if {$cycles < $shortest_cycles} {
        error [format "powerdown: ready rose %.1f clock cycles after pd fell, the sequence takes 35" $cycles]
    }
    set ready_fall [signal::crossing $times [record::column $columns ready] $half fall $pd_rise]

    # ngspice gives the current into the source's positive node
    return [dict create \
        idd_pd_ua       [expr {-$current * 1e6}] \
        ready_drop_ns   [expr {($ready_fall - $pd_rise) * 1e9}]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [powerdown::measure [file join $folder powerdown.txt] [file join $folder powerdown_stimulus.txt]]
    record::figures $figures
}
