# ------------------------------------------------------------------
# coupling.tcl   phase symmetry of the extracted core's coupling
# ------------------------------------------------------------------
source [file join [file dirname [info script]] record.tcl]

namespace eval coupling {
    # nets of each phase, in phase order 0, 90, 180 and 270; a quarter
    # period turns lo0 into lo90, g0 into g90 and the I+ path into Q+
    variable families {
        lo  {lo0 lo90 lo180 lo270}
        g   {g0 g90 g180 g270}
        out {ip qp in qn}
    }
    variable shared {rf run vdd vss}
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
proc coupling::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $word -> value suffix]} {
        error "coupling: '$word' is not a capacitance"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

proc coupling::between {pairs a b} {
    set key [lsort [list $a $b]]
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return 0.0
}

# Capacitance between each pair of nets of one subcircuit, in fF, keyed
# by the two names in order, and the nets that any element touches
proc coupling::load {path cell} {
    if {![file exists $path]} {
        error "coupling: netlist $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set inside 0
    set found 0
    set pairs [dict create]
    set nets [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {
                set found 1
                foreach net [lrange $words 2 end] {
                    if {![string match *=* $net]} { dict set nets $net 1 }
                }
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string index $head 0] eq "+"} {
            error "coupling: $path: continuation lines are not read"
        }
        switch -- [string index $head 0] {
            c {
                if {[llength $words] < 4} {
                    error "coupling: $path: '$line' is not a capacitor line"
                }
                lassign $words name a b value
                dict set nets $a 1
                dict set nets $b 1
                if {$a eq $b} {
                    continue
                }
                set key [lsort [list $a $b]]
                dict set pairs $key [expr {[coupling::between $pairs {*}$key] + [coupling::number $value] * 1e15}]
            }
            x - m {
                foreach net [lrange $words 1 4] {
                    if {![string match *=* $net]} { dict set nets $net 1 }
                }
            }
        }
    }
    if {!$found} {
        error "coupling: $path holds no subcircuit $cell"
    }
    if {[dict size $pairs] == 0} {
        error "coupling: $path: subcircuit $cell holds no capacitors"
    }
    return [dict create pairs $pairs nets $nets]
}


# ------------------------------------------------------------------
# Phase relations
# ------------------------------------------------------------------
# Every relation that a quarter-period turn maps onto itself: a phase's
# net to a shared net, and a phase's net to another family's net a
# given number of quarters on. Each holds the four capacitances in
# phase order.
proc coupling::relations {extracted} {
    variable families
    variable shared
    set pairs [dict get $extracted pairs]
    set nets [dict get $extracted nets]

    foreach net [concat {*}[dict values $families] $shared] {
        if {![dict exists $nets $net]} {
            error "coupling: net $net is missing from the extracted core"
        }
    }

    set relations {}
    set names [dict keys $families]
    foreach family $names {
        set members [dict get $families $family]
        foreach net $shared {
            set values {}
            foreach member $members {
                lappend values [coupling::between $pairs $member $net]
            }
            lappend relations [list "$family-$net" $values]
        }
    }
    foreach first $names {
        foreach second [lrange $names [lsearch $names $first] end] {
            # within a family, three quarters on is one quarter back
            foreach quarters {0 1 2 3} {
                if {$first eq $second && $quarters != 1 && $quarters != 2} {
                    continue
                }
                set values {}
                set from [dict get $families $first]
                set to [dict get $families $second]
                for {set phase 0} {$phase < 4} {incr phase} {
                    lappend values [coupling::between $pairs [lindex $from $phase] \
                        [lindex $to [expr {($phase + $quarters) % 4}]]]
                }
                lappend relations [list "$first-$second+$quarters" $values]
            }
        }
    }
    return $relations
}

proc coupling::spread {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

proc coupling::measure {path cell} {
    set relations [coupling::relations [coupling::load $path $cell]]
    set worst ""
    set largest -1.0
    foreach relation $relations {
        lassign $relation name values
        set spread [coupling::spread $values]
        if {$spread > $largest} {
            set largest $spread
            set worst $name
        }
    }
    return [dict create relations $relations phase_spread_ff $largest worst $worst]
}

proc coupling::table {result} {
    puts [format "%-14s %9s %9s %9s %9s %9s" relation "0 fF" "90 fF" "180 fF" "270 fF" spread]
    foreach relation [dict get $result relations] {
        lassign $relation name values
        puts [format "%-14s %9.3f %9.3f %9.3f %9.3f %9.3f" $name {*}$values [coupling::spread $values]]
    }
    puts "largest spread in [dict get $result worst]"
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        puts stderr "coupling: SIGNOFF_NETLIST is not set"
        exit 1
    }
    if {[catch {coupling::measure $::env(SIGNOFF_NETLIST) mixer_core} result]} {
        puts stderr $result
        exit 1
    }
    coupling::table $result
    record::figure phase_spread_ff [dict get $result phase_spread_ff]
}
