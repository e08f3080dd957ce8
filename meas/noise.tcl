# ------------------------------------------------------------------
# noise.tcl   DSB noise figure estimate from .noise
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval noise {}

proc noise::magnitude {columns name at} {
    set frequencies [record::column $columns frequency]
    set real [signal::value_at $frequencies [record::column $columns $name:re] $at]
    set imaginary [signal::value_at $frequencies [record::column $columns $name:im] $at]
    return [expr {hypot($real, $imaginary)}]
}

# ngspice has no periodic noise analysis, so the figure is an estimate.
# A path that conducts for a share w of the LO period shows the TIA input
# (Rs + Ron) / w at baseband; the deck puts Rs / w, noiseless, in series
# with Ron / w. The source noise that reaches the output through both
# inputs is added here at 290 K. The DSB source noise is that of both
# sidebands at the conversion gain a1 Zt / (Rs + Ron), with
# a1 = (2 / pi) sin(pi w) the fundamental of the window and Zt the
# transimpedance seen by a current into one input. Noise folded from the
# odd LO harmonics is the difference between the two and counts as
# added noise. An ideal 25% window gives a1 = sqrt(2) / pi and 4 (Rs +
# Ron); the bench takes w and Ron from a short LO run of the drawn core
# at the run's LO frequency, as the model bench does.
proc noise::estimate {noise_path tia_path stimulus_path} {
    set settings [record::settings $stimulus_path]
    set frequency [record::setting $settings if_frequency]
    set source [record::setting $settings source_ohm]
    set switch [record::setting $settings switch_ohm]
    set window [record::setting $settings window]
    if {$source <= 0 || $switch < 0} {
        error "noise: source $source ohm and switch $switch ohm are not a source network"
    }
    if {$window <= 0 || $window > 0.5} {
        error "noise: a window of $window of the LO period is not one of a four-phase core"
    }
    set boltzmann 1.380649e-23
    set reference 290.0

    set spectrum [record::load $noise_path]
    set circuit_density [signal::value_at [record::column $spectrum frequency] \
        [record::column $spectrum onoise_spectrum] $frequency]
    set transimpedance [noise::magnitude [record::load $tia_path] out $frequency]

    # source noise through the two inputs
    set path [expr {($source + $switch) / $window}]
    set source_power [expr {2.0 * $transimpedance**2 * 4.0 * $boltzmann * $reference \
        * 4.0 * $source / $path**2}]

    # DSB share of it
    set a1 [expr {2.0 / acos(-1) * sin(acos(-1) * $window)}]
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

# The bench: the drawn core's window and switch resistance at the run's
# LO frequency from the model bench's short LO run, then the .noise deck
# with the source network they set
proc noise::bench {folder header netlist} {
    set flo [model::lo_frequency]
    set marks [list @HEADER@ $header @NETLIST@ $netlist @FLO@ $flo]
    model::run_deck model_core $folder $marks
    set switch [model::switch_pair [file join $folder model_core_above.txt] \
        [file join $folder model_core_below.txt] [file join $folder model_core_stimulus.txt]]
    model::run_deck noise $folder [concat $marks [list \
        @RON@ [format %.4g [dict get $switch ron_ohm]] @WINDOW@ [format %.5g [dict get $switch window]]]]
    set figures [noise::estimate [file join $folder noise.txt] [file join $folder noise_tia.txt] \
        [file join $folder noise_stimulus.txt]]
    return [dict merge [dict create \
        lo_mhz     [expr {1e-6 * $flo}] \
        ron_ohm    [dict get $switch ron_ohm] \
        window_pct [expr {100.0 * [dict get $switch window]}]] $figures]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set figures [noise::bench $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
        puts "note: nf_dsb_db is an estimate from .noise, since ngspice has no periodic noise analysis;\
            each TIA input sees (Rs + Ron) / w of the running core, with w and Ron from a short LO run\
            of the drawn core, and source noise at 290 K"
        record::figures $figures
    } message]} {
        puts stderr $message
        exit 1
    }
}
