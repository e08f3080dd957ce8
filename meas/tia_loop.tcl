# ------------------------------------------------------------------
# tia_loop.tcl   TIA loop gain, phase margin and step overshoot
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval loop {}
namespace eval tia_loop {}

# ------------------------------------------------------------------
# Complex columns and loop gain
# ------------------------------------------------------------------
proc loop::complex {columns name} {
    return [list [record::column $columns $name:re] [record::column $columns $name:im]]
}

proc loop::multiply {first second} {
    lassign $first a_re a_im
    lassign $second b_re b_im
    set re {}
    set im {}
    foreach ar $a_re ai $a_im br $b_re bi $b_im {
        lappend re [expr {$ar * $br - $ai * $bi}]
        lappend im [expr {$ar * $bi + $ai * $br}]
    }
    return [list $re $im]
}

# Return ratio of a loop opened into a forward and a return transfer:
# the product goes once round the loop, and negative feedback reads
# positive at low frequency
proc loop::return_ratio {forward back} {
    return [loop::negate {*}[loop::multiply $forward $back]]
}

proc loop::negate {re im} {
    set minus_re {}
    set minus_im {}
    foreach r $re i $im {
        lappend minus_re [expr {-$r}]
        lappend minus_im [expr {-$i}]
    }
    return [list $minus_re $minus_im]
}

proc loop::decibels {re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} {
        error "loop: zero magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Phase in degrees, unwrapped from the first point on
proc loop::phase {re_values im_values} {
    set phases {}
    set previous ""
    foreach re $re_values im $im_values {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Magnitude in dB at a frequency, interpolated on a log axis
proc loop::gain_at {frequencies complex frequency} {
    lassign $complex re im
    set previous ""
    foreach f $frequencies r $re i $im {
        set gain [loop::decibels $r $i]
        if {$f == $frequency} {
            return $gain
        }
        if {$previous ne "" && $f > $frequency} {
            lassign $previous f0 g0
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$g0 + $share * ($gain - $g0)}]
        }
        set previous [list $f $gain]
    }
    error "loop: $frequency Hz outside the record ([lindex $frequencies 0] to [lindex $frequencies end])"
}

# Gain at the lowest frequency, unity-gain frequency and phase margin.
# Every unity crossing is tried and the smallest margin kept.
proc loop::margin {frequencies ratio} {
    lassign $ratio re im
    if {[llength $frequencies] < 2} {
        error "loop: too few frequencies"
    }
    set dc_gain [loop::decibels [lindex $re 0] [lindex $im 0]]
    set dc_phase [signal::wrap [lindex [loop::phase [lrange $re 0 0] [lrange $im 0 0]] 0]]
    if {abs($dc_phase) > 90.0} {
        error "loop: positive feedback at the lowest frequency (phase [format %.1f $dc_phase] deg)"
    }
    if {$dc_gain <= 0} {
        error "loop: gain [format %.1f $dc_gain] dB at the lowest frequency, no unity crossing"
    }

    set phases [loop::phase $re $im]
    set offset [expr {[lindex $phases 0] - $dc_phase}]
    set margin ""
    set unity ""
    set previous ""
    foreach f $frequencies r $re i $im phase $phases {
        set gain [loop::decibels $r $i]
        if {$previous ne ""} {
            lassign $previous f0 g0 p0
            if {($g0 > 0) != ($gain > 0)} {
                set share [expr {$g0 / ($g0 - $gain)}]
                set crossing [expr {$f0 * pow($f / $f0, $share)}]
                set crossing_phase [expr {$p0 + $share * ($phase - $p0) - $offset}]
                set candidate [expr {180.0 + $crossing_phase}]
                if {$margin eq "" || $candidate < $margin} {
                    set margin $candidate
                    set unity $crossing
                }
            }
        }
        set previous [list $f $gain $phase]
    }
    if {$margin eq ""} {
        error "loop: gain stays above unity up to [lindex $frequencies end] Hz"
    }
    return [dict create dc_gain_db $dc_gain unity_hz $unity phase_margin_deg $margin]
}

# ------------------------------------------------------------------
# Differential loop
# ------------------------------------------------------------------
proc tia_loop::loops {ac_path} {
    set columns [record::load $ac_path]
    set frequencies [record::column $columns frequency]
    set result [dict create]
    foreach case {parked running} {
        set forward [loop::complex $columns forward_$case]
        set back [loop::complex $columns return_$case]
        set ratio [loop::return_ratio $forward $back]
        dict set result $case [loop::margin $frequencies $ratio]
        dict set result $case open_loop_db [loop::gain_at $frequencies $forward [lindex $frequencies 0]]
        dict set result $case open_loop_2mhz_db [loop::gain_at $frequencies $forward 2e6]
    }
    return $result
}

# Overshoot of the differential output past its final value, in percent
# of the step. The step edge is read from the stimulus column.
proc tia_loop::overshoot {step_path} {
    set columns [record::load $step_path]
    set times [record::column $columns time]
    set output [record::column $columns differential]
    set edge [signal::crossing $times [record::column $columns step] 0.5 rise]
    set end [lindex $times end]

    set before [signal::mean $times $output [expr {$edge - 50e-9}] $edge]
    set after [signal::mean $times $output [expr {$end - 100e-9}] $end]
    set size [expr {$after - $before}]
    if {abs($size) < 1e-3} {
        error "tia_loop: the output moved [format %.2g $size] V, the step did not reach it"
    }
    set peak $after
    foreach t $times v $output {
        if {$t > $edge && ($v - $peak) * $size > 0} {
            set peak $v
        }
    }
    return [expr {100.0 * ($peak - $after) / $size}]
}

# The running case must sit near the 0.7 V common mode, or the loop was
# measured about a latched state
proc tia_loop::common_mode {step_path} {
    set columns [record::load $step_path]
    set times [record::column $columns time]
    set common [record::column $columns common]
    set level [signal::mean $times $common [lindex $times 0] [expr {[lindex $times 0] + 50e-9}]]
    if {abs($level - 0.7) > 0.15} {
        error "tia_loop: output common mode [format %.3f $level] V, not near 0.7 V"
    }
    return $level
}

proc tia_loop::measure {ac_path step_path} {
    tia_loop::common_mode $step_path
    set loops [tia_loop::loops $ac_path]
    set parked [dict get $loops parked]
    set running [dict get $loops running]
    lassign [pick::worst min [list parked [dict get $parked phase_margin_deg] \
                                   running [dict get $running phase_margin_deg]]] worst margin
    return [dict create \
        phase_margin_parked_deg  [dict get $parked phase_margin_deg] \
        phase_margin_running_deg [dict get $running phase_margin_deg] \
        phase_margin_deg         $margin \
        unity_parked_mhz         [expr {[dict get $parked unity_hz] / 1e6}] \
        unity_running_mhz        [expr {[dict get $running unity_hz] / 1e6}] \
        loop_gain_parked_db      [dict get $parked dc_gain_db] \
        loop_gain_running_db     [dict get $running dc_gain_db] \
        open_loop_gain_db        [dict get $parked open_loop_db] \
        open_loop_gain_2mhz_db   [dict get $parked open_loop_2mhz_db] \
        step_overshoot_pct       [tia_loop::overshoot $step_path]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [tia_loop::measure [file join $folder tia_loop_ac.txt] [file join $folder tia_loop_step.txt]]
    dict for {name value} $figures {
        if {$name eq "step_overshoot_pct"} {
            record::figure $name $value %.2f
        } else {
            record::figure $name $value
        }
    }
}
