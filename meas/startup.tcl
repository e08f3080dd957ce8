# ------------------------------------------------------------------
# startup.tcl   bias settling time and power-on reset threshold
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval startup {
    variable nominal   10e-6
    variable plausible 0.50
    variable sanity    0.20
    variable band      0.02
    variable tail      100e-9
    variable outputs   {ib_tia_i ib_tia_q ib_dac_i ib_dac_q}
    variable cases     {release ramp_10us_en_low ramp_10us_en_high
                        ramp_1ms_en_low ramp_1ms_en_high}
}

# ------------------------------------------------------------------
# Reference time
# ------------------------------------------------------------------
# Settling counts from en rising, or from the end of the supply ramp
# where en was already high.
proc startup::reference_time {times supply enable} {
    set final [lindex $supply end]
    set ramp_end ""
    foreach t $times v $supply {
        if {$v >= $final - 1e-3} {
            set ramp_end $t
            break
        }
    }

    set rise ""
    set previous ""
    foreach t $times v $enable {
        if {$previous ne "" && [lindex $previous 1] < 0.5 * $final && $v >= 0.5 * $final} {
            lassign $previous tp vp
            set rise [expr {$tp + (0.5 * $final - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set previous [list $t $v]
    }
    if {$rise eq "" && [lindex $enable 0] >= 0.5 * $final} {
        set rise [lindex $times 0]
    }
    if {$rise eq ""} {
        error "startup: en never rises"
    }
    return [expr {max($ramp_end, $rise)}]
}

# ------------------------------------------------------------------
# Final value and band
# ------------------------------------------------------------------
proc startup::final_value {times values} {
    variable tail
    set stop [lindex $times end]
    set start [expr {$stop - $tail}]
    if {$start < [lindex $times 0]} {
        error "startup: record shorter than the [expr {$tail * 1e9}] ns averaging tail"
    }
    return [signal::mean $times $values $start $stop]
}

# Time after t0 at which the values enter the band around final for
# the last time
proc startup::band_entry {times values t0 final band} {
    set high [expr {$final * (1 + $band)}]
    set low [expr {$final * (1 - $band)}]
    set last ""
    set index 0
    foreach t $times v $values {
        if {$t >= $t0 && ($v > $high || $v < $low)} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        return 0.0
    }
    if {$last == [llength $times] - 1} {
        error "startup: outside the band at the end of the record"
    }

    set t1 [lindex $times $last]
    set v1 [lindex $values $last]
    set t2 [lindex $times $last+1]
    set v2 [lindex $values $last+1]
    set edge [expr {$v1 > $high ? $high : $low}]
    set crossing [expr {$t1 + ($edge - $v1) * ($t2 - $t1) / ($v2 - $v1)}]
    return [expr {max(0.0, $crossing - $t0)}]
}

# ------------------------------------------------------------------
# Designed current
# ------------------------------------------------------------------
# Read from the operating point that the bench prints ("name = value"),
# with the reference held in its conducting state at the bench's corner.
# A point far from 10 uA is the off state or a broken deck, and must not
# become the band.
proc startup::designed {path} {
    variable outputs
    variable nominal
    variable plausible
    if {![file exists $path]} {
        error "startup: designed current $path: missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle

    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![record::finite $value]} {
            error "startup: designed current $path: line $number is not a name and a number: '$line'"
        }
        dict set found $name [expr {double($value)}]
    }

    set designed [dict create]
    foreach name $outputs {
        if {![dict exists $found $name]} {
            error "startup: designed current $path: no $name"
        }
        set value [dict get $found $name]
        if {abs($value - $nominal) > $plausible * $nominal} {
            error [format "startup: designed %s %.4g uA is not within %g%% of %g uA, so the operating point is not the conducting state" \
                $name [expr {$value * 1e6}] [expr {$plausible * 100}] [expr {$nominal * 1e6}]]
        }
        dict set designed $name $value
    }
    return $designed
}

# ------------------------------------------------------------------
# Settling of one output current
# ------------------------------------------------------------------
# Its final value must lie near the designed current at this corner, so
# a reference that never started cannot pass.
proc startup::settle_time {times values t0 designed} {
    variable sanity
    variable band

    set final [startup::final_value $times $values]
    if {abs($final - $designed) > $sanity * $designed} {
        error [format "startup: final current %.4g uA is not within %g%% of the designed %.4g uA" \
            [expr {$final * 1e6}] [expr {$sanity * 100}] [expr {$designed * 1e6}]]
    }
    return [startup::band_entry $times $values $t0 $final $band]
}

# Settling of vcm to 1% of its final value, which must lie near 0.7 V
proc startup::vcm_settle {times values t0} {
    set final [startup::final_value $times $values]
    if {$final < 0.5 || $final > 0.9} {
        error [format "startup: final vcm %.4g V is not near 0.7 V" $final]
    }
    return [startup::band_entry $times $values $t0 $final 0.01]
}

# ------------------------------------------------------------------
# Power-on reset
# ------------------------------------------------------------------
# Supply at which por_n last rises through half of vdd; it must have
# been low on the way up and high at the end.
proc startup::por_threshold {supply por} {
    set last ""
    set index 0
    foreach v $supply p $por {
        if {$v > 0.2 && $p < 0.5 * $v} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        error "startup: por_n never low while vdd rises"
    }
    if {$last == [llength $supply] - 1} {
        error "startup: por_n still low at the end of the record"
    }

    set s1 [lindex $supply $last]
    set p1 [lindex $por $last]
    set s2 [lindex $supply $last+1]
    set p2 [lindex $por $last+1]
    set r1 [expr {$p1 / $s1 - 0.5}]
    set r2 [expr {$p2 / $s2 - 0.5}]
    return [expr {$s1 + ($s2 - $s1) * (0 - $r1) / ($r2 - $r1)}]
}

# ------------------------------------------------------------------
# One case
# ------------------------------------------------------------------
# designed maps each output to its designed current. Returns a dict:
# settle (worst output, seconds), output (its name), error (largest
# relative distance of a final current from its designed value), por
# (threshold in volts, or "" where the supply was steady), vcm and
# vcm_settle (seconds).
proc startup::measure {path designed} {
    variable outputs
    set columns [record::load $path]
    set times [record::column $columns time]
    set supply [record::column $columns v(vdd)]
    set t0 [startup::reference_time $times $supply [record::column $columns v(en)]]

    set currents {}
    foreach name $outputs {
        lappend currents $name [record::column $columns $name]
    }
    set settles {}
    set distance 0.0
    foreach {name values} $currents {
        set target [dict get $designed $name]
        lappend settles $name [startup::settle_time $times $values $t0 $target]
        set final [startup::final_value $times $values]
        set distance [expr {max($distance, abs($final / $target - 1))}]
    }
    lassign [pick::worst max $settles] worst settle

    set por ""
    if {[lindex $supply 0] < 0.2} {
        set por [startup::por_threshold $supply [record::column $columns v(por_n)]]
    }
    set vcm [record::column $columns v(vcm)]
    return [dict create settle $settle output $worst error $distance por $por \
        vcm [startup::final_value $times $vcm] vcm_settle [startup::vcm_settle $times $vcm $t0]]
}

# Worst case of a dict of case results; returns its name and settle time
proc startup::worst_case {results} {
    set pairs {}
    dict for {name result} $results {
        lappend pairs $name [dict get $result settle]
    }
    return [pick::worst max $pairs]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "startup: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set designed [startup::designed [file join $::env(SIGNOFF_DIR) designed.txt]]
        set results {}
        foreach name $startup::cases {
            dict set results $name [startup::measure [file join $::env(SIGNOFF_DIR) $name.txt] $designed]
        }
        set worst [startup::worst_case $results]
    } message]} {
        puts stderr $message
        exit 1
    }

    set total 0.0
    dict for {name value} $designed {
        set total [expr {$total + $value}]
    }
    record::figure designed_ua [expr {1e6 * $total / [dict size $designed]}]
    set distance 0.0
    dict for {name result} $results {
        set distance [expr {max($distance, [dict get $result error])}]
    }
    record::figure final_error_pct [expr {100 * $distance}]
    foreach name $startup::cases {
        record::figure settle_${name}_ns [expr {[dict get $results $name settle] * 1e9}]
    }
    foreach name $startup::cases {
        set por [dict get $results $name por]
        if {$por ne ""} {
            record::figure por_${name}_v $por
        }
    }
    record::figure vcm_v [dict get $results release vcm]
    record::figure vcm_settle_ns [expr {[dict get $results release vcm_settle] * 1e9}]
    record::figure settle_ns [expr {[lindex $worst 1] * 1e9}]
}
