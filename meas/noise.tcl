# ------------------------------------------------------------------
# noise.tcl   DSB noise figure estimate from .noise
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval noise {}

proc noise::magnitude {columns name at} {
    set frequencies [record::column $columns frequency]
    set real [signal::value_at $frequencies [record::column $columns $name:re] $at]
    set imaginary [signal::value_at $frequencies [record::column $columns $name:im] $at]
    return [expr {hypot($real, $imaginary)}]
}

# ngspice has no periodic noise analysis, so the figure is an estimate.
# Each TIA input sees 4 Rs, noiseless in the deck, in series with 4 Ron.
# The source noise that reaches the output through both inputs is added
# here at 290 K. The DSB source noise is that of both sidebands at the
# conversion gain a1 Zt / (Rs + Ron), with a1 = sqrt(2)/pi the
# fundamental of a 25% window and Zt the transimpedance seen by a
# current into one input. Noise folded from the odd LO harmonics is
# the difference between the two and counts as added noise.
proc noise::estimate {noise_path tia_path stimulus_path} {
    set settings [record::settings $stimulus_path]
    set frequency [record::setting $settings if_frequency]
    set source [record::setting $settings source_ohm]
    set switch [record::setting $settings switch_ohm]
    if {$source <= 0 || $switch < 0} {
        error "noise: source $source ohm and switch $switch ohm are not a source network"
    }
    set boltzmann 1.380649e-23
    set reference 290.0

    set spectrum [record::load $noise_path]
    set circuit_density [signal::value_at [record::column $spectrum frequency] \
        [record::column $spectrum onoise_spectrum] $frequency]
    set transimpedance [noise::magnitude [record::load $tia_path] out $frequency]

    # source noise through the two inputs
    set path [expr {4.0 * ($source + $switch)}]
    set source_power [expr {2.0 * $transimpedance**2 * 4.0 * $boltzmann * $reference \
        * 4.0 * $source / $path**2}]

    # DSB share of it
    set a1 [expr {sqrt(2.0) / acos(-1)}]
    set conversion [expr {$a1 * $transimpedance / ($source + $switch)}]
    set sideband_power [expr {2.0 * $conversion**2 * 4.0 * $boltzmann * $reference * $source}]

    set output_power [expr {$circuit_density**2 + $source_power}]
    return [dict create \
        nf_dsb_db                 [expr {10.0 * log10($output_power / $sideband_power)}] \
        output_noise_nv_per_rthz  [expr {sqrt($output_power) * 1e9}] \
        circuit_noise_nv_per_rthz [expr {$circuit_density * 1e9}] \
        transimpedance_ohm        $transimpedance \
        conversion_gain_db        [expr {20.0 * log10($conversion)}]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [noise::estimate [file join $folder noise.txt] [file join $folder noise_tia.txt] \
        [file join $folder noise_stimulus.txt]]
    puts "note: nf_dsb_db is an estimate from .noise, since ngspice has no periodic noise analysis;\
        each TIA input sees 4(Rs + Ron) of the running core, source noise at 290 K"
    record::figures $figures
}
