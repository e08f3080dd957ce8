# ------------------------------------------------------------------
# trim_lo.tcl   offset after trim with the LO running
# ------------------------------------------------------------------
source [file join [file dirname [info script]] trim.tcl]

namespace eval trim_lo {
    # time from the LO's start to the averaging window; the bench runs
    # 20 LO periods past it
    variable settle 90e-9
}

# The LO starts after ready, and the offset is averaged over whole LO
# periods from settle after the start.
proc trim_lo::measure {record_path stimulus_path} {
    set stimulus [record::settings $stimulus_path]
    set supply   [record::setting $stimulus supply]
    set stop     [record::setting $stimulus stop]
    set lo_start [record::setting $stimulus lo_start]
    set lo_frequency [record::setting $stimulus lo_frequency]
    set columns [record::load $record_path]
    set events [trim::events $columns $supply]

    if {[dict get $events ready] > $lo_start} {
        error "trim_lo: ready rose [format %.0f [expr {([dict get $events ready] - $lo_start) * 1e9}]] ns after the LO started"
    }
    variable settle
    set start [expr {$lo_start + $settle}]
    set periods [expr {floor(($stop - $start) * $lo_frequency)}]
    if {$periods < 20} {
        error "trim_lo: only $periods LO periods after settling, 20 are needed"
    }
    lassign [trim::offsets $columns $start [expr {$start + $periods / $lo_frequency}]] offset_i offset_q offset

    return [dict create \
        offset_i_mv $offset_i \
        offset_q_mv $offset_q \
        offset_mv   $offset \
        code_i      [trim::code $columns i $supply] \
        code_q      [trim::code $columns q $supply]]
}

if {[info script] eq $::argv0} {
    set folder $::env(SIGNOFF_DIR)
    set figures [trim_lo::measure [file join $folder trim_lo.txt] [file join $folder trim_lo_stimulus.txt]]
    record::figures $figures
}
