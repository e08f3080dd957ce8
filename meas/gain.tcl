# ------------------------------------------------------------------
# gain.tcl   conversion gain and I/Q phase error
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval gain {
    # Largest fit residual as a share of the tone's rms. The LO ripple
    # leaves about 0.1 in the gain and function records at typical.
    variable residual_limit 0.5
    # smallest tone, the simulator's voltage resolution (vntol)
    variable tone_floor 1e-6
    # largest I/Q phase error before the pair counts as not in quadrature
    variable quadrature_limit 45.0
}

# Tone, offset and drift of one output over the window. A record that the
# fit leaves with a large residual holds no clean tone, and its gain
# would mean nothing.
proc gain::tone {name times values frequency start stop} {
    variable residual_limit
    variable tone_floor
    set fit [signal::fit $times $values $frequency $start $stop]
    set tone_rms [expr {[dict get $fit amplitude] / sqrt(2.0)}]
    set residual [dict get $fit residual]
    if {[dict get $fit amplitude] < $tone_floor || $residual > $residual_limit * $tone_rms} {
        error [format "gain: %s holds no clean tone at %.6g Hz (fit residual %.3g mV rms, tone %.3g mV rms)" \
            $name $frequency [expr {$residual * 1e3}] [expr {$tone_rms * 1e3}]]
    }
    return $fit
}

# Figures of an I/Q pair over the source's open-circuit amplitude. Above
# the LO, Q leads I by 90 degrees. The gain is the worse of I and Q, and
# a pair far from quadrature (Q equal to I, or I and Q swapped) fails.
# The DC term is the larger magnitude of the two outputs' offsets.
proc gain::channels {times out_i out_q frequency amplitude start stop} {
    variable quadrature_limit
    set fit_i [gain::tone "the I output" $times $out_i $frequency $start $stop]
    set fit_q [gain::tone "the Q output" $times $out_q $frequency $start $stop]

    set gain_i [expr {20.0 * log10([dict get $fit_i amplitude] / $amplitude)}]
    set gain_q [expr {20.0 * log10([dict get $fit_q amplitude] / $amplitude)}]
    set lead [signal::wrap [expr {[dict get $fit_q phase] - [dict get $fit_i phase]}]]
    set phase_error [expr {abs([signal::wrap [expr {$lead - 90.0}]])}]
    if {$phase_error > $quadrature_limit} {
        error [format "gain: Q leads I by %.1f degrees, not 90, so the outputs are not an I/Q pair" $lead]
    }

    # DC term of each output at the window's centre, from the same fit
    set dc_i [expr {[dict get $fit_i mean] * 1e3}]
    set dc_q [expr {[dict get $fit_q mean] * 1e3}]

    return [dict create \
        conv_gain_db       [lindex [pick::worst min [list i $gain_i q $gain_q]] 1] \
        gain_i_db          $gain_i \
        gain_q_db          $gain_q \
        iq_phase_error_deg $phase_error \
        dc_i_mv            $dc_i \
        dc_q_mv            $dc_q \
        dc_term_mv         [expr {max(abs($dc_i), abs($dc_q))}] \
        fit_i              $fit_i \
        fit_q              $fit_q]
}

proc gain::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set frequency [record::setting $stimulus if_frequency]
    set amplitude [record::setting $stimulus source_amplitude]
    set start     [record::setting $stimulus window_start]
    set stop      [record::setting $stimulus window_stop]

    set columns [record::load $record_path]
    set figures [gain::channels [record::column $columns time] \
        [record::column $columns out_i] [record::column $columns out_q] \
        $frequency $amplitude $start $stop]
    return [dict remove $figures fit_i fit_q]
}

# The gain bench's run: power of the awake macro over the window, from
# the supply current that the deck averaged there, and the LO frequency,
# which a row may set. ngspice gives the current into the source's
# positive node, so the macro's current reads negative.
proc gain::run_figures {stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set supply  [record::setting $stimulus supply]
    set current [record::setting $stimulus supply_current]
    set lo_frequency [record::setting $stimulus lo_frequency]
    if {$current >= 0} {
        error "gain: the supply sourced no current ($current A), so the macro was not awake"
    }
    return [dict create \
        active_mw [expr {-$current * $supply * 1e3}] \
        lo_mhz    [expr {1e-6 * $lo_frequency}]]
}

# "tclsh meas/gain.tcl macro" reads a run of the whole macro, whose deck
# also records the supply current and the LO frequency; the drawn core's
# core_gain bench runs it with no argument.
if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set stimulus [file join $folder gain_stimulus.txt]
    set figures [gain::measure [file join $folder gain.txt] $stimulus]
    switch -- [lindex $::argv 0] {
        macro   { set figures [dict merge $figures [gain::run_figures $stimulus]] }
        ""      {}
        default { puts stderr "gain: unknown run '[lindex $::argv 0]'"; exit 1 }
    }
    record::figures $figures
}
