# ------------------------------------------------------------------
# cm_loop.tcl   TIA common-mode loop, kick settling and wake-up
# ------------------------------------------------------------------
source [file join [file dirname [info script]] tia_loop.tcl]

namespace eval cm_loop {}

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
# The sense loop (a) and the Rf loop (b) share stage 2, so opening each
# leaves the other closed in its forward path. With loop products a and
# b measured that way, the loop seen at the shared stage, with both
# paths open there, is 1 - (1 - a)(1 - b) / (1 - ab).
proc cm_loop::combine {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set re {}
    set im {}
    foreach ar $a_re ai $a_im br $b_re bi $b_im {
        # (1 - a)(1 - b)
        set p_re [expr {(1.0 - $ar) * (1.0 - $br) - $ai * $bi}]
        set p_im [expr {-(1.0 - $ar) * $bi - $ai * (1.0 - $br)}]
        # 1 - ab
        set q_re [expr {1.0 - ($ar * $br - $ai * $bi)}]
        set q_im [expr {-($ar * $bi + $ai * $br)}]
        set size [expr {$q_re * $q_re + $q_im * $q_im}]
        if {$size == 0} {
            error "cm_loop: the two loops cancel (1 - ab = 0)"
        }
        set d_re [expr {($p_re * $q_re + $p_im * $q_im) / $size}]
        set d_im [expr {($p_im * $q_re - $p_re * $q_im) / $size}]
        lappend re [expr {1.0 - $d_re}]
        lappend im [expr {-$d_im}]
    }
    return [list $re $im]
}

# Return ratio of the shared loop for one case; negative feedback reads
# positive at low frequency
proc cm_loop::ratio {columns case} {
    # the OTA input is the resistive mean of the outputs, so it must
    # follow them one to one at DC
    lassign [loop::complex $columns sense_return_$case] re im
    set follow [expr {hypot([lindex $re 0], [lindex $im 0])}]
    if {abs($follow - 1.0) > 0.2} {
        error "cm_loop: the $case OTA input follows the outputs by [format %.3g $follow] at DC, not 1"
    }

    set sense [loop::multiply [loop::complex $columns sense_forward_$case] \
                              [loop::complex $columns sense_return_$case]]
    set input [loop::multiply [loop::complex $columns input_forward_$case] \
                              [loop::complex $columns input_return_$case]]
    return [loop::negate {*}[cm_loop::combine $sense $input]]
}

# Sign and size of the loop gain at the lowest frequency; the sign is
# -1 for negative feedback and +1 for positive
proc cm_loop::dc {ratio} {
    lassign $ratio re im
    set sign [expr {[lindex $re 0] > 0 ? -1 : 1}]
    return [list $sign [loop::decibels [lindex $re 0] [lindex $im 0]]]
}

# ------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------
# Time from the kick until the output and input common modes stay
# within the band of their levels before it
proc cm_loop::settle {times kick output input {band 10e-3}} {
    set start [signal::crossing $times $kick 0.5 rise]
    set output_level [signal::mean $times $output [expr {$start - 100e-9}] $start]
    set input_level [signal::mean $times $input [expr {$start - 100e-9}] $start]

    set size 0.0
    set last $start
    set previous ""
    foreach t $times o $output i $input {
        if {$t <= $start} {
            continue
        }
        set size [expr {max($size, abs($i - $input_level))}]
        set excess [expr {max(abs($o - $output_level), abs($i - $input_level)) - $band}]
        if {$excess > 0} {
            set last $t
        } elseif {$previous ne "" && [lindex $previous 1] > 0} {
            # back inside the band between two points
            lassign $previous t0 e0
            set last [expr {$t0 + ($t - $t0) * $e0 / ($e0 - $excess)}]
        }
        set previous [list $t $excess]
    }
    if {$size < 25e-3} {
        error "cm_loop: the kick moved the inputs [format %.1f [expr {$size * 1e3}]] mV, under 25 mV"
    }
    if {$last > [lindex $times end] - 50e-9} {
        error "cm_loop: still outside [format %.0f [expr {$band * 1e3}]] mV at the end of the record"
    }
    return [list [expr {($last - $start) * 1e9}] [expr {$size * 1e3}] $output_level]
}

# ------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------
# Output common-mode error at the sign decision, 62.5 ns after hold
# falls, against the
# operating point of the parked loop. The inputs must start at their
# rail (start is 0 or 1, a share of vdd), and an output near a rail
# fails.
proc cm_loop::wake {times hold supply positive negative reference input start} {
    set vdd [lindex $supply 0]
    set first [lindex $input 0]
    if {abs($first - $start * $vdd) > 0.1} {
        error "cm_loop: inputs start at [format %.3f $first] V, not at [format %.3f [expr {$start * $vdd}]] V"
    }
    set release [signal::crossing $times $hold [expr {$vdd / 2.0}] fall]
    set at [expr {$release + 62.5e-9}]
    set p [signal::value_at $times $positive $at]
    set n [signal::value_at $times $negative $at]
    foreach level [list $p $n] {
        if {$level < 0.1 || $level > $vdd - 0.1} {
            error "cm_loop: output at [format %.3f $level] V, stuck at a rail 62.5 ns after hold fell"
        }
    }
    return [expr {(($p + $n) / 2.0 - $reference) * 1e3}]
}

# ------------------------------------------------------------------
# All figures
# ------------------------------------------------------------------
proc cm_loop::loops {ac_path} {
    set columns [record::load $ac_path]
    set frequencies [record::column $columns frequency]
    set figures [dict create]
    set margins {}
    set signs {}
    foreach case {parked running} {
        set ratio [cm_loop::ratio $columns $case]
        lassign [cm_loop::dc $ratio] sign gain
        dict set figures loop_gain_${case}_db $gain
        lappend signs $case $sign
        if {$sign > 0} {
            # the sign and size still print, the margin cannot
            dict set figures loop_gain_sign $sign
            return -code error -errorcode [list CM_LOOP POSITIVE $figures] \
                "cm_loop: the $case common-mode loop is positive at [lindex $frequencies 0] Hz"
        }
        set margin [loop::margin $frequencies $ratio]
        dict set figures phase_margin_${case}_deg [dict get $margin phase_margin_deg]
        dict set figures unity_${case}_mhz [expr {[dict get $margin unity_hz] / 1e6}]
        lappend margins $case [dict get $margin phase_margin_deg]
    }
    dict set figures loop_gain_sign [lindex [pick::worst max $signs] 1]
    dict set figures phase_margin_deg [lindex [pick::worst min $margins] 1]
    return $figures
}

proc cm_loop::transients {tran_path} {
    set columns [record::load $tran_path]
    set times [record::column $columns time]
    set kick [record::column $columns kick_level]
    set figures [dict create]
    set settles {}
    foreach case {parked running} {
        lassign [cm_loop::settle $times $kick [record::column $columns output_$case] \
                     [record::column $columns input_$case]] settle size level
        dict set figures cm_settle_${case}_ns $settle
        dict set figures cm_kick_${case}_mv $size
        lappend settles $case $settle
        if {$case eq "parked"} {
            set reference $level
        }
    }
    dict set figures cm_settle_ns [lindex [pick::worst max $settles] 1]

    set hold [record::column $columns hold_level]
    set supply [record::column $columns supply]
    set errors {}
    foreach case {zero high} start {0 1} {
        set error [cm_loop::wake $times $hold $supply [record::column $columns outp_$case] \
                       [record::column $columns outn_$case] $reference \
                       [record::column $columns input_$case] $start]
        dict set figures wake_cm_error_${case}_mv $error
        lappend errors $case [expr {abs($error)}]
    }
    dict set figures wake_cm_error_mv [lindex [pick::worst max $errors] 1]
    return $figures
}

proc cm_loop::measure {ac_path tran_path} {
    return [dict merge [cm_loop::loops $ac_path] [cm_loop::transients $tran_path]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    if {[catch {cm_loop::measure [file join $folder cm_loop_ac.txt] [file join $folder cm_loop_tran.txt]} figures options]} {
        # a positive loop still reports its sign and size before failing
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {CM_LOOP POSITIVE}} {
            dict for {name value} [lindex $code 2] {
                record::figure $name $value
            }
        }
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        if {[string match *_mv $name]} {
            record::figure $name $value %.3f
        } else {
            record::figure $name $value
        }
    }
}
