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
# With the I+ pair held on, the output noise density at IF is taken as
# that of the running channel. The source noise of both sidebands
# reaches the output with the conversion gain a1 Zt / (Rs + Ron), where
# a1 = sqrt(2)/pi is the fundamental of a 25% window, Zt the
# transimpedance and Ron the held-on pair's resistance.
proc noise::estimate {noise_path tia_path pair_path stimulus_path temperature} {
    set frequency [record::setting [record::settings $stimulus_path] if_frequency]
    set source_resistance 50.0
    set boltzmann 1.380649e-23

    set spectrum [record::load $noise_path]
    set output_density [signal::value_at [record::column $spectrum frequency] \
        [record::column $spectrum onoise_spectrum] $frequency]

    set transimpedance [noise::magnitude [record::load $tia_path] out $frequency]
    set pair [record::load $pair_path]
    set switch_current [expr {[noise::magnitude $pair out $frequency] / $transimpedance}]
    set switch_resistance [expr {[noise::magnitude $pair pair $frequency] / $switch_current}]

    set a1 [expr {sqrt(2.0) / acos(-1)}]
    set conversion [expr {$a1 * $transimpedance / ($source_resistance + $switch_resistance)}]
    set kelvin [expr {$temperature + 273.15}]
    set source_density [expr {2.0 * $conversion**2 * 4.0 * $boltzmann * $kelvin * $source_resistance}]

    return [dict create \
        nf_dsb_db                [expr {10.0 * log10(($output_density**2 + $source_density) / $source_density)}] \
        output_noise_nv_per_rthz [expr {$output_density * 1e9}] \
        transimpedance_ohm       $transimpedance \
        switch_pair_ohm          $switch_resistance]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [noise::estimate [file join $folder noise.txt] [file join $folder noise_tia.txt] \
        [file join $folder noise_pair.txt] [file join $folder noise_stimulus.txt] $::env(SIGNOFF_TEMP)]
    puts "note: nf_dsb_db is an estimate from .noise with one switch pair held on"
    record::figures $figures
}
