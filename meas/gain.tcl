# ------------------------------------------------------------------
# gain.tcl   conversion gain and I/Q phase error
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval gain {}

# Gain of each channel over the source's open-circuit amplitude, and the
# phase of Q against I. Above the LO, Q leads I by 90 degrees.
proc gain::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set frequency [record::setting $stimulus if_frequency]
    set amplitude [record::setting $stimulus source_amplitude]
    set start     [record::setting $stimulus window_start]
    set stop      [record::setting $stimulus window_stop]

    set columns [record::load $record_path]
    set times [record::column $columns time]
    lassign [signal::tone $times [record::column $columns out_i] $frequency $start $stop] amplitude_i phase_i
    lassign [signal::tone $times [record::column $columns out_q] $frequency $start $stop] amplitude_q phase_q

    return [dict create \
        conv_gain_db       [expr {20.0 * log10($amplitude_i / $amplitude)}] \
        gain_q_db          [expr {20.0 * log10($amplitude_q / $amplitude)}] \
        iq_phase_error_deg [expr {abs([signal::wrap [expr {$phase_q - $phase_i - 90.0}]])}]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [gain::measure [file join $folder gain.txt] [file join $folder gain_stimulus.txt]]
    record::figures $figures
}
