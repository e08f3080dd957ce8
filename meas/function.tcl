# ------------------------------------------------------------------
# function.tcl   whole-macro wake-up, trim and reception figures
# ------------------------------------------------------------------
source [file join [file dirname [info script]] gain.tcl]

namespace eval function {}

# The output is settled when it matches, at ready, the tone and mean
# fitted over the reception window. The fitted drift is left out, so a
# slow tail still counts against the output.
proc function::settled_error {times values fit frequency at} {
    set phase [expr {[dict get $fit phase] * acos(-1) / 180.0}]
    set fitted [expr {[dict get $fit mean]
        + [dict get $fit amplitude] * cos(2.0 * acos(-1) * $frequency * $at + $phase)}]
    return [expr {abs([signal::value_at $times $values $at] - $fitted)}]
}

proc function::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    foreach name {if_frequency source_amplitude clock_frequency pd_fall window_start window_stop active_power supply} {
        set $name [record::setting $stimulus $name]
    }
    set columns [record::load $record_path]
    set times [record::column $columns time]
    set out_i [record::column $columns out_i]
    set out_q [record::column $columns out_q]
    set half [expr {$supply / 2.0}]

    set ready [signal::crossing $times [record::column $columns ready] $half rise $pd_fall]
    set release [signal::crossing $times [record::column $columns lo_en] $half rise $pd_fall]
    if {$window_start < $ready + 200e-9} {
        error "function: the reception window starts [format %.0f [expr {($window_start - $ready) * 1e9}]] ns after ready, at least 200 ns are needed"
    }

    # hold step, last clock cycle before the LO is released
    set cycle [expr {1.0 / $clock_frequency}]
    set hold_start [expr {$release - $cycle + 5e-9}]
    set hold_stop  [expr {$release - 2e-9}]
    set hold_i [signal::mean $times $out_i $hold_start $hold_stop]
    set hold_q [signal::mean $times $out_q $hold_start $hold_stop]

    set channels [gain::channels $times $out_i $out_q $if_frequency $source_amplitude $window_start $window_stop]
    set error_i [function::settled_error $times $out_i [dict get $channels fit_i] $if_frequency $ready]
    set error_q [function::settled_error $times $out_q [dict get $channels fit_q] $if_frequency $ready]

    return [dict create \
        conv_gain_db       [dict get $channels conv_gain_db] \
        gain_i_db          [dict get $channels gain_i_db] \
        gain_q_db          [dict get $channels gain_q_db] \
        iq_phase_error_deg [dict get $channels iq_phase_error_deg] \
        active_mw          [expr {$active_power * 1e3}] \
        wakeup_us          [expr {($ready - $pd_fall) * 1e6}] \
        hold_offset_i_mv   [expr {$hold_i * 1e3}] \
        hold_offset_q_mv   [expr {$hold_q * 1e3}] \
        hold_offset_mv     [expr {max(abs($hold_i), abs($hold_q)) * 1e3}] \
        ready_error_i_mv   [expr {$error_i * 1e3}] \
        ready_error_q_mv   [expr {$error_q * 1e3}] \
        ready_error_mv     [expr {max($error_i, $error_q) * 1e3}]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [function::measure [file join $folder function.txt] [file join $folder function_stimulus.txt]]
    record::figures $figures
}
