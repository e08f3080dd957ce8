# ------------------------------------------------------------------
# trim.tcl   wake-up time, offsets and trim codes
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval trim {
    # output common mode accepted, V
    variable cm_low  0.45
    variable cm_high 0.95
    # DAC step of one LSB accepted at the first trial, mV
    variable lsb_low  1.0
    variable lsb_high 3.0
}

# A code bit is read at the end of the run and must sit within 10% of
# a rail. Bit 5 is the sign, bits 4 to 0 the magnitude.
proc trim::code {columns channel supply} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [record::column $columns t$channel$bit] end]
        if {$level < 0.1 * $supply} {
            set value 0
        } elseif {$level > 0.9 * $supply} {
            set value 1
        } else {
            error "trim: code bit t$channel$bit ends at [format %.3f $level] V, neither 0 nor 1"
        }
        set code [expr {2 * $code + $value}]
    }
    return $code
}

# Wake-up time and the moments the figures are read at
proc trim::events {columns supply} {
    set times [record::column $columns time]
    set half [expr {$supply / 2.0}]
    set pd_fall [signal::crossing $times [record::column $columns pd] $half fall]
    set ready   [signal::crossing $times [record::column $columns ready] $half rise $pd_fall]
    set hold    [signal::crossing $times [record::column $columns hold] $half fall $pd_fall]
    set sign    [signal::crossing $times [record::column $columns cmp_clk] $half rise $hold]
    return [dict create pd_fall $pd_fall ready $ready hold $hold sign $sign]
}

# Worse of the I and Q output means over a window, in mV
proc trim::offsets {columns start stop} {
    set times [record::column $columns time]
    set i [expr {1e3 * [signal::mean $times [record::column $columns out_i] $start $stop]}]
    set q [expr {1e3 * [signal::mean $times [record::column $columns out_q] $start $stop]}]
    return [list $i $q [expr {max(abs($i), abs($q))}]]
}

# Rising edges of cmp_clk: the sign decision and the five trials
proc trim::decisions {columns supply sign} {
    set times [record::column $columns time]
    set clock [record::column $columns cmp_clk]
    set half [expr {$supply / 2.0}]
    set edges [list $sign]
    set after $sign
    for {set trial 1} {$trial <= 5} {incr trial} {
        set low [signal::crossing $times $clock $half fall $after]
        set after [signal::crossing $times $clock $half rise $low]
        lappend edges $after
    }
    return $edges
}

# Both channels' output common mode must sit in the band, so a channel
# latched at a rail, or a flat record, cannot pass as a small offset.
proc trim::common_mode {columns start stop} {
    variable cm_low
    variable cm_high
    set times [record::column $columns time]
    foreach channel {i q} {
        set level [signal::mean $times [record::column $columns cm_$channel] $start $stop]
        if {$level < $cm_low || $level > $cm_high} {
            error "trim: [string toupper $channel] output common mode [format %.3f $level] V is outside $cm_low to $cm_high V"
        }
    }
}

# The first trial holds the sign's MSB alone, so it gives the LSB of this
# run. Offset before plus the final code's step, half LSB included, must
# land within 2 LSB of the offset after.
proc trim::step_check {channel before first after code} {
    variable lsb_low
    variable lsb_high
    set direction [expr {$code & 32 ? -1.0 : 1.0}]
    set lsb [expr {($first - $before) / (16.0 * $direction)}]
    if {$lsb < $lsb_low || $lsb > $lsb_high} {
        error "trim: the first $channel trial moves the output by [format %.2f [expr {$first - $before}]] mV, an LSB of [format %.2f $lsb] mV, outside $lsb_low to $lsb_high mV"
    }
    set expected [expr {$before + $direction * (($code & 31) + 0.5) * $lsb}]
    set error_lsb [expr {abs($after - $expected) / $lsb}]
    if {$error_lsb > 2.0} {
        error "trim: $channel code [format %06b $code] should take [format %.2f $before] mV to [format %.2f $expected] mV, but the output ends at [format %.2f $after] mV"
    }
    return [list $lsb $error_lsb]
}

proc trim::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set supply [record::setting $stimulus supply]
    set stop   [record::setting $stimulus stop]
    set columns [record::load $record_path]
    set events [trim::events $columns $supply]
    set ready [dict get $events ready]
    set sign  [dict get $events sign]

    # offset with the DAC off, just before the sign decision
    lassign [trim::offsets $columns [expr {$sign - 30e-9}] [expr {$sign - 2e-9}]] before_i before_q before
    if {$stop < $ready + 100e-9} {
        error "trim: the run ends [format %.0f [expr {($stop - $ready) * 1e9}]] ns after ready, 100 ns are needed"
    }
    lassign [trim::offsets $columns [expr {$ready + 20e-9}] $stop] after_i after_q after
    trim::common_mode $columns [expr {$ready + 20e-9}] $stop

    set first [lindex [trim::decisions $columns $supply $sign] 1]
    lassign [trim::offsets $columns [expr {$first - 30e-9}] [expr {$first - 2e-9}]] first_i first_q
    set code_i [trim::code $columns i $supply]
    set code_q [trim::code $columns q $supply]
    lassign [trim::step_check I $before_i $first_i $after_i $code_i] lsb_i step_i
    lassign [trim::step_check Q $before_q $first_q $after_q $code_q] lsb_q step_q

    return [dict create \
        wakeup_us         [expr {($ready - [dict get $events pd_fall]) * 1e6}] \
        offset_before_i_mv $before_i \
        offset_before_q_mv $before_q \
        offset_before_mv  $before \
        offset_after_i_mv $after_i \
        offset_after_q_mv $after_q \
        offset_after_mv   $after \
        code_i            $code_i \
        code_q            $code_q \
        lsb_i_mv          $lsb_i \
        lsb_q_mv          $lsb_q \
        step_error_lsb    [expr {max($step_i, $step_q)}]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [trim::measure [file join $folder trim.txt] [file join $folder trim_stimulus.txt]]
    record::figures $figures
}
