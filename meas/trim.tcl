# ------------------------------------------------------------------
# trim.tcl   wake-up time, offsets and trim codes
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval trim {}

# A code bit is read at the end of the run and must sit within 10% of
# a rail. Bit 5 is the sign, bits 4 to 0 the magnitude.
proc trim::code {columns channel supply} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [record::column $columns t$channel$bit] end]
        if {$level < 0.1 * $supply} {
            set value 0
        } elseif {$level > 0.9 * $supply} {
            set value 1
        } else {
            error "trim: code bit t$channel$bit ends at [format %.3f $level] V, neither 0 nor 1"
        }
        set code [expr {2 * $code + $value}]
    }
    return $code
}

# Wake-up time and the moments the figures are read at
proc trim::events {columns supply} {
    set times [record::column $columns time]
    set half [expr {$supply / 2.0}]
    set pd_fall [signal::crossing $times [record::column $columns pd] $half fall]
    set ready   [signal::crossing $times [record::column $columns ready] $half rise $pd_fall]
    set hold    [signal::crossing $times [record::column $columns hold] $half fall $pd_fall]
    set sign    [signal::crossing $times [record::column $columns cmp_clk] $half rise $hold]
    return [dict create pd_fall $pd_fall ready $ready hold $hold sign $sign]
}

# Worse of the I and Q output means over a window, in mV
proc trim::offsets {columns start stop} {
    set times [record::column $columns time]
    set i [expr {1e3 * [signal::mean $times [record::column $columns out_i] $start $stop]}]
    set q [expr {1e3 * [signal::mean $times [record::column $columns out_q] $start $stop]}]
    return [list $i $q [expr {max(abs($i), abs($q))}]]
}

proc trim::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set supply [record::setting $stimulus supply]
    set stop   [record::setting $stimulus stop]
    set columns [record::load $record_path]
    set events [trim::events $columns $supply]
    set ready [dict get $events ready]
    set sign  [dict get $events sign]

    # offset with the DAC off, just before the sign decision
    lassign [trim::offsets $columns [expr {$sign - 30e-9}] [expr {$sign - 2e-9}]] before_i before_q before
    if {$stop < $ready + 100e-9} {
        error "trim: the run ends [format %.0f [expr {($stop - $ready) * 1e9}]] ns after ready, 100 ns are needed"
    }
    lassign [trim::offsets $columns [expr {$ready + 20e-9}] $stop] after_i after_q after

    return [dict create \
        wakeup_us         [expr {($ready - [dict get $events pd_fall]) * 1e6}] \
        offset_before_i_mv $before_i \
        offset_before_q_mv $before_q \
        offset_before_mv  $before \
        offset_after_i_mv $after_i \
        offset_after_q_mv $after_q \
        offset_after_mv   $after \
        code_i            [trim::code $columns i $supply] \
        code_q            [trim::code $columns q $supply]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [trim::measure [file join $folder trim.txt] [file join $folder trim_stimulus.txt]]
    record::figures $figures
}
