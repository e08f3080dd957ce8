# ------------------------------------------------------------------
# function.tcl   whole-macro wake-up, trim and reception figures
# ------------------------------------------------------------------
source [file join [file dirname [info script]] gain.tcl]

namespace eval function {
    # LO periods averaged at ready
    variable periods 4
}

# The output is settled when it matches, at ready, the tone and mean
# fitted over the reception window. The fitted drift is left out, so a
# slow tail still counts against the output. Both sides are averaged over
# whole LO periods centred on ready, because the LO ripple on the outputs
# (about 50 mV peak to peak at typical, CI run of commit c6f1aa2) would otherwise be read as an
# error of the baseband output.
proc function::settled_error {times values fit frequency lo_frequency at} {
    variable periods
    set span  [expr {$periods / $lo_frequency}]
    set start [expr {$at - 0.5 * $span}]
    set stop  [expr {$at + 0.5 * $span}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set phase [expr {[dict get $fit phase] * acos(-1) / 180.0}]
    set tone  [expr {[dict get $fit amplitude]
        * (sin($omega * $stop + $phase) - sin($omega * $start + $phase)) / ($omega * $span)}]
    set fitted [expr {[dict get $fit mean] + $tone}]
    return [expr {abs([signal::mean $times $values $start $stop] - $fitted)}]
}

# Output offsets in the hold step, over the last clock cycle before the LO
# is released
proc function::hold_offsets {times out_i out_q release clock_frequency} {
    set cycle [expr {1.0 / $clock_frequency}]
    set start [expr {$release - $cycle + 5e-9}]
    set stop  [expr {$release - 2e-9}]
    set hold_i [signal::mean $times $out_i $start $stop]
    set hold_q [signal::mean $times $out_q $start $stop]
    return [dict create \
        hold_offset_i_mv [expr {$hold_i * 1e3}] \
        hold_offset_q_mv [expr {$hold_q * 1e3}] \
        hold_offset_mv   [expr {max(abs($hold_i), abs($hold_q)) * 1e3}]]
}

# The hold bench's record, which ends shortly after the LO is released
proc function::measure_hold {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    foreach name {clock_frequency pd_fall supply} {
        set $name [record::setting $stimulus $name]
    }
    set columns [record::load $record_path]
    set times [record::column $columns time]
    set release [signal::crossing $times [record::column $columns lo_en] [expr {$supply / 2.0}] rise $pd_fall]
    return [function::hold_offsets $times [record::column $columns out_i] [record::column $columns out_q] \
        $release $clock_frequency]
}

proc function::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    foreach name {if_frequency lo_frequency source_amplitude clock_frequency pd_fall window_start window_stop active_power supply} {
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

    set hold [function::hold_offsets $times $out_i $out_q $release $clock_frequency]

    set channels [gain::channels $times $out_i $out_q $if_frequency $source_amplitude $window_start $window_stop]
    set error_i [function::settled_error $times $out_i [dict get $channels fit_i] $if_frequency $lo_frequency $ready]
    set error_q [function::settled_error $times $out_q [dict get $channels fit_q] $if_frequency $lo_frequency $ready]

    return [dict create \
        conv_gain_db       [dict get $channels conv_gain_db] \
        gain_i_db          [dict get $channels gain_i_db] \
        gain_q_db          [dict get $channels gain_q_db] \
        iq_phase_error_deg [dict get $channels iq_phase_error_deg] \
        active_mw          [expr {$active_power * 1e3}] \
        wakeup_us          [expr {($ready - $pd_fall) * 1e6}] \
        {*}$hold \
        ready_error_i_mv   [expr {$error_i * 1e3}] \
        ready_error_q_mv   [expr {$error_q * 1e3}] \
        ready_error_mv     [expr {max($error_i, $error_q) * 1e3}] \
        ripple_rms_mv      [expr {max([dict get $channels fit_i residual], [dict get $channels fit_q residual]) * 1e3}]]
}

# "tclsh meas/function.tcl hold" reads the hold bench's record
if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    if {[lindex $argv 0] eq "hold"} {
        set figures [function::measure_hold [file join $folder hold.txt] [file join $folder hold_stimulus.txt]]
    } else {
        set figures [function::measure [file join $folder function.txt] [file join $folder function_stimulus.txt]]
    }
    record::figures $figures
}
