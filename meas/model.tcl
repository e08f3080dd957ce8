# ------------------------------------------------------------------
# model.tcl   channel model parameters from block runs, and its figures
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] gain.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # source and coupling as designed, shared with channel.sv
    variable source_ohm    50.0
    variable coupling_farad 20e-12

    # Gain run: settle, window in IF periods and largest step. At typical
    # these read within 0.02 dB of the gain bench's 400 ns and one period.
    # With the shielded core a 100 ps step read Q 0.51 dB under I at
    # typical and 0.48 dB at slow_cold, a step error like the gain
    # bench's at 50 ps, so the run takes the gain bench's 20 ps. There I
    # and Q agree within 0.04 dB, and the model's gain error reads 0.34,
    # 0.62 and 0.66 dB at typical, slow_cold and fast_hot against 0.99,
    # 0.88 and 0.73 dB (signoff sim model at each corner, commit d6d1067
    # and its clean-clone CI run).
    # At another LO frequency the step is the same share of the LO
    # period (10.0 ps at 868.3 MHz; 20 ps there read the transistors'
    # gain 0.33 dB low in the gain bench at typical).
    variable settle  100n
    variable span    0.5
    variable largest_at_default 20e-12

    # LO frequency of the specification; a run at another band sets
    # SIGNOFF_FLO (a row's at = {flo = [...]})
    variable default_flo 433.92e6

    # compression levels fitted by the model's limiter, in dB
    variable first_level  1.0
    variable second_level 3.0
}

# ------------------------------------------------------------------
# Fourier terms
# ------------------------------------------------------------------
# Mean and the cosine and sine terms at frequency over [start, stop],
# trapezoidal on the record's own points
proc model::terms {times values frequency start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set mean 0.0
    set cosine 0.0
    set sine 0.0
    set previous ""
    foreach point [signal::window $times $values $start $stop] {
        lassign $point t v
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        if {$previous ne ""} {
            lassign $previous tp vp cp sp
            set dt [expr {$t - $tp}]
            set mean   [expr {$mean + 0.5 * ($v + $vp) * $dt}]
            set cosine [expr {$cosine + 0.5 * ($c + $cp) * $dt}]
            set sine   [expr {$sine + 0.5 * ($s + $sp) * $dt}]
        }
        set previous [list $t $v $c $s]
    }
    set span [expr {$stop - $start}]
    return [list [expr {$mean / $span}] [expr {2.0 * $cosine / $span}] [expr {2.0 * $sine / $span}]]
}

# ------------------------------------------------------------------
# Switch pair
# ------------------------------------------------------------------
# Ratio of the fundamental to the mean of a rectangular window that
# conducts for the given share of the period
proc model::window_ratio {share} {
    set pi [expr {acos(-1)}]
    return [expr {2.0 * sin($pi * $share) / ($pi * $share)}]
}

proc model::window_share {ratio} {
    set low 0.01
    set high 0.5
    if {$ratio >= [model::window_ratio $low] || $ratio <= [model::window_ratio $high]} {
        error [format "model: a conductance whose fundamental is %.3f times its mean is no conducting window" $ratio]
    }
    for {set n 0} {$n < 60} {incr n} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[model::window_ratio $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Window share and on-resistance of each path from two runs with rf
# above and below the outputs. The difference takes out the charge the
# LO couples into the outputs, which does not follow rf.
proc model::switch_pair {above_path below_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set frequency [record::setting $stimulus lo_frequency]
    set step      [record::setting $stimulus rf_step]
    set start     [record::setting $stimulus window_start]
    set stop      [record::setting $stimulus window_stop]
    if {$step <= 0} {
        error "model: the rf step must be positive, not $step"
    }
    set above [record::load $above_path]
    set below [record::load $below_path]

    set figures [dict create]
    set shares {}
    set resistances {}
    foreach path {ip in qp qn} {
        set column "i(v$path)"
        lassign [model::terms [record::column $above time] [record::column $above $column] $frequency $start $stop] mean_a cos_a sin_a
        lassign [model::terms [record::column $below time] [record::column $below $column] $frequency $start $stop] mean_b cos_b sin_b
        set mean        [expr {($mean_a - $mean_b) / (2.0 * $step)}]
        set fundamental [expr {hypot($cos_a - $cos_b, $sin_a - $sin_b) / (2.0 * $step)}]
        if {$mean <= 0} {
            error [format "model: path %s conducts no current from rf (%.3g S)" $path $mean]
        }
        if {[catch {model::window_share [expr {$fundamental / $mean}]} share]} {
            error "model: path $path: $share"
        }
        lappend shares $share
        lappend resistances [expr {$share / $mean}]
        dict set figures window_${path}_pct [expr {100.0 * $share}]
    }
    dict set figures window [expr {[tcl::mathop::+ {*}$shares] / 4.0}]
    dict set figures ron_ohm [expr {[tcl::mathop::+ {*}$resistances] / 4.0}]
    return $figures
}

# Series resistance of a conducting path at the LO frequency, as in
# channel.sv, and the baseband source resistance that each TIA input sees
proc model::path_ohm {ron frequency} {
    variable source_ohm
    variable coupling_farad
    set reactance [expr {1.0 / (2.0 * acos(-1) * $frequency * $coupling_farad)}]
    return [expr {hypot($source_ohm + $ron, $reactance)}]
}

# ------------------------------------------------------------------
# TIA
# ------------------------------------------------------------------
proc model::complex_divide {ar ai br bi} {
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Rf, Cf and the open-loop gain from the response at the IF to 1 A of
# differential current, with load_ohm from each input to vcm. The gain
# is taken as a single pole that meets the run's gain at the IF.
proc model::tia_small_signal {ac_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set frequency [record::setting $stimulus if_frequency]
    set load      [record::setting $stimulus load_resistance]
    set ac [record::load $ac_path]
    if {abs([lindex [record::column $ac frequency] 0] / $frequency - 1.0) > 1e-6} {
        error "model: the TIA response does not start at the IF, $frequency Hz"
    }
    set in_r  [lindex [record::column $ac input:re] 0]
    set in_i  [lindex [record::column $ac input:im] 0]
    set out_r [lindex [record::column $ac output:re] 0]
    set out_i [lindex [record::column $ac output:im] 0]

    lassign [model::complex_divide $out_r $out_i $in_r $in_i] gain_r gain_i
    if {$gain_r <= 0 || $gain_i >= 0} {
        error [format "model: the TIA gain at %.3g Hz is %.4g%+.4gj, not a lagging gain" $frequency $gain_r $gain_i]
    }

    # current through Rf and Cf over the voltage across them
    lassign [model::complex_divide [expr {1.0 - $in_r / $load}] [expr {-$in_i / $load}] \
        [expr {$in_r + $out_r}] [expr {$in_i + $out_i}]] conductance susceptance
    if {$conductance <= 0 || $susceptance <= 0} {
        error [format "model: the TIA feedback admittance %.4g%+.4gj S is no resistor and capacitor" $conductance $susceptance]
    }

    set magnitude [expr {$gain_r * $gain_r + $gain_i * $gain_i}]
    return [dict create \
        rf_ohm      [expr {1.0 / $conductance}] \
        cf_farad    [expr {$susceptance / (2.0 * acos(-1) * $frequency)}] \
        tia_gain    [expr {$magnitude / $gain_r}] \
        tia_pole_hz [expr {-$frequency * $gain_r / $gain_i}]]
}

# Input current where out / (slope at zero times current) first falls
# level dB, on one side of the sweep, from zero outwards
proc model::compressed_at {currents outputs slope level} {
    set bound [expr {10 ** (-$level / 20.0)}]
    set previous ""
    foreach current $currents output $outputs {
        if {$current == 0} {
            continue
        }
        set ratio [expr {$output / ($slope * $current)}]
        if {$previous ne "" && $ratio <= $bound} {
            lassign $previous current_p ratio_p
            return [expr {abs($current_p + ($bound - $ratio_p) * ($current - $current_p) / ($ratio - $ratio_p))}]
        }
        set previous [list $current $ratio]
    }
    error [format "model: the TIA sweep does not reach %.1f dB of compression" $level]
}

# Knee of the limiter y = x / (1 + (x / saturation)^(2 knee))^(1 / (2 knee))
# from the ratio of the linear outputs at the two levels
proc model::limiter_span {knee} {
    variable first_level
    variable second_level
    set first  [expr {10 ** ($knee * $first_level / 10.0) - 1.0}]
    set second [expr {10 ** ($knee * $second_level / 10.0) - 1.0}]
    return [expr {($second / $first) ** (1.0 / (2.0 * $knee))}]
}

proc model::limiter {first_v second_v} {
    variable first_level
    set ratio [expr {$second_v / $first_v}]
    set low 0.3
    set high 20.0
    if {$ratio >= [model::limiter_span $low]} {
        set knee $low
    } elseif {$ratio <= [model::limiter_span $high]} {
        set knee $high
    } else {
        for {set n 0} {$n < 60} {incr n} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[model::limiter_span $middle] > $ratio} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set knee [expr {0.5 * ($low + $high)}]
    }
    set saturation [expr {$first_v / (10 ** ($knee * $first_level / 10.0) - 1.0) ** (1.0 / (2.0 * $knee))}]
    return [dict create out_sat_v $saturation out_knee $knee]
}

# Output compression from DC sweeps of the differential current from
# zero upwards and downwards. The worse side sets each level.
proc model::tia_compression {up_path down_path} {
    variable first_level
    variable second_level
    set up   [record::load $up_path]
    set down [record::load $down_path]
    set up_currents   [record::column $up current]
    set up_outputs    [record::column $up output]
    set down_currents [record::column $down current]
    set down_outputs  [record::column $down output]
    if {[lindex $up_currents end] <= 0 || [lindex $down_currents end] >= 0} {
        error "model: the TIA sweeps must run from zero up and from zero down"
    }

    set slope [expr {([lindex $up_outputs 1] - [lindex $down_outputs 1]) / ([lindex $up_currents 1] - [lindex $down_currents 1])}]
    if {$slope <= 0} {
        error [format "model: the TIA transimpedance at zero is %.4g ohm, not positive" $slope]
    }

    set levels {}
    foreach level [list $first_level $second_level] {
        set worst [lindex [pick::worst min [list \
            up   [model::compressed_at $up_currents $up_outputs $slope $level] \
            down [model::compressed_at $down_currents $down_outputs $slope $level]]] 1]
        lappend levels [expr {$slope * $worst}]
    }
    return [dict merge [dict create transimpedance_ohm $slope] [model::limiter {*}$levels]]
}

# ------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------
proc model::simulate_model {parameters folder} {
    variable root
    set options {}
    dict for {name value} $parameters {
        lappend options -P channel_tb.$name=$value
    }
    set binary [file join $folder channel_tb.vvp]
    exec iverilog -g2012 {*}$options -o $binary \
        [file join $root model channel.sv] [file join $root model channel_tb.sv] 2>@1
    set output [exec vvp -n $binary 2>@1]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {model_gain_db ip1db_dbm} {
        if {![dict exists $figures $name] || ![record::finite [dict get $figures $name]]} {
            error "model: the Icarus run printed no $name: $output"
        }
    }
    return $figures
}

# Model figures against the transistor gain of I and Q, the worse
# difference taken
proc model::gain_error {model_gain_db gain_i_db gain_q_db} {
    return [lindex [pick::worst max [list \
        i [expr {abs($model_gain_db - $gain_i_db)}] \
        q [expr {abs($model_gain_db - $gain_q_db)}]]] 1]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
proc model::run_deck {name folder substitutions} {
    variable root
    set handle [open [file join $root benches $name.spice] r]
    set text [read $handle]
    close $handle
    set text [string map [concat [list @ROOT@ $root] $substitutions] $text]
    if {[regexp {@[A-Z]+@} $text mark]} {
        error "model: $name.spice keeps the mark $mark"
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    # ngspice writes its records in its working folder
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    cd $here
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set faults [regexp -all -inline -line {^\s*(?:Error|ERROR|Fatal|FATAL|Warning from checkvalid).*$|^.*(?:error:|Timestep too small|simulation\(s\) aborted|Unable to open input file|no such command).*$} $output]
    if {$status || [llength $faults]} {
        error "model: ngspice failed on $name.spice: [lindex [concat $faults [list $message]] 0]; see $log"
    }
}

# The LO frequency of this run: SIGNOFF_FLO where a row sets it, else
# the specification's
proc model::lo_frequency {} {
    variable default_flo
    if {![info exists ::env(SIGNOFF_FLO)]} {
        return $default_flo
    }
    set flo $::env(SIGNOFF_FLO)
    if {![string is double -strict $flo] || $flo <= 0} {
        error "model: SIGNOFF_FLO '$flo' is not an LO frequency"
    }
    return $flo
}

proc model::bench {folder header netlist} {
    variable settle
    variable span
    variable largest_at_default
    variable default_flo
    set flo [model::lo_frequency]
    set largest [format %.4gp [expr {1e12 * $largest_at_default * $default_flo / $flo}]]
    set marks [list @HEADER@ $header @NETLIST@ $netlist @FLO@ $flo]

    model::run_deck model_core $folder $marks
    set switch [model::switch_pair [file join $folder model_core_above.txt] \
        [file join $folder model_core_below.txt] [file join $folder model_core_stimulus.txt]]
    set stimulus [record::settings [file join $folder model_core_stimulus.txt]]
    set lo_frequency [record::setting $stimulus lo_frequency]
    if {abs($lo_frequency - $flo) > 1e-6 * $flo} {
        error "model: the core ran at [expr {$lo_frequency / 1e6}] MHz, not the run's [expr {$flo / 1e6}] MHz"
    }
    set load [expr {[model::path_ohm [dict get $switch ron_ohm] $lo_frequency] / [dict get $switch window]}]

    model::run_deck model_tia $folder [concat $marks [list @RLOAD@ [format %.2f $load]]]
    set tia [dict merge \
        [model::tia_small_signal [file join $folder model_tia_ac.txt] [file join $folder model_tia_stimulus.txt]] \
        [model::tia_compression [file join $folder model_tia_up.txt] [file join $folder model_tia_down.txt]]]

    model::run_deck model_gain $folder [concat $marks [list @SETTLE@ $settle @SPAN@ $span @STEP@ $largest]]
    set transistors [gain::measure [file join $folder model_gain.txt] [file join $folder model_gain_stimulus.txt]]
    set supply [gain::run_figures [file join $folder model_gain_stimulus.txt]]

    set parameters [dict create \
        flo_hz      $lo_frequency \
        ron_ohm     [dict get $switch ron_ohm] \
        window      [dict get $switch window] \
        rf_ohm      [dict get $tia rf_ohm] \
        cf_farad    [dict get $tia cf_farad] \
        tia_gain    [dict get $tia tia_gain] \
        tia_pole_hz [dict get $tia tia_pole_hz] \
        out_sat_v   [dict get $tia out_sat_v] \
        out_knee    [dict get $tia out_knee]]
    set model [model::simulate_model $parameters $folder]

    return [dict create \
        lo_mhz             [expr {1e-6 * $lo_frequency}] \
        ron_ohm            [dict get $switch ron_ohm] \
        window_pct         [expr {100.0 * [dict get $switch window]}] \
        rf_ohm             [dict get $tia rf_ohm] \
        cf_pf              [expr {1e12 * [dict get $tia cf_farad]}] \
        tia_gain           [dict get $tia tia_gain] \
        tia_pole_mhz       [expr {1e-6 * [dict get $tia tia_pole_hz]}] \
        transimpedance_ohm [dict get $tia transimpedance_ohm] \
        out_sat_v          [dict get $tia out_sat_v] \
        out_knee           [dict get $tia out_knee] \
        gain_i_db          [dict get $transistors gain_i_db] \
        gain_q_db          [dict get $transistors gain_q_db] \
        conv_gain_db       [dict get $transistors conv_gain_db] \
        iq_phase_error_deg [dict get $transistors iq_phase_error_deg] \
        active_mw          [dict get $supply active_mw] \
        model_gain_db      [dict get $model model_gain_db] \
        gain_error_db      [model::gain_error [dict get $model model_gain_db] \
                               [dict get $transistors gain_i_db] [dict get $transistors gain_q_db]] \
        ip1db_dbm          [dict get $model ip1db_dbm]]
}

if {[info script] eq $::argv0} {
    if {[catch {
        set figures [model::bench $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
        record::figures $figures
    } message]} {
        puts stderr $message
        exit 1
    }
}
