#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# gates_to_spice.tcl   synthesised BLIF to a kit-cell SPICE subcircuit
# ------------------------------------------------------------------
# usage: tclsh scripts/gates_to_spice.tcl BLIF KIT_SPICE CELLS OUTPUT
#
# Connections are taken by pin name and written in the order of the kit's
# own .subckt lines, which differs from the order of its Liberty and
# Verilog views.

set ports [join {
    clk pd por_n cmp_i cmp_q bias_en hold lo_en dac_en cmp_clk
    ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 ready vdd vss
}]

array set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# pin order of every subcircuit in a SPICE library
proc kit_pins {text} {
    set pins [dict create]
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set names {}
            foreach word $rest {
                if {[string first "=" $word] >= 0} {
                    break
                }
                lappend names $word
            }
            dict set pins $name $names
        }
    }
    return $pins
}

proc cell_list {text} {
    set names {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line ne ""} {
            lappend names $line
        }
    }
    return $names
}

# model name, inputs, outputs and instances {cell {pin net ...}} of a BLIF
proc read_blif {text} {
    regsub -all {\\\n} $text " " text
    set model ""
    set inputs {}
    set outputs {}
    set instances {}
    set constants {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .model   { set model [lindex $words 1] }
            .inputs  { lappend inputs {*}[lrange $words 1 end] }
            .outputs { lappend outputs {*}[lrange $words 1 end] }
            .subckt {
                set pins {}
                foreach connection [lrange $words 2 end] {
                    if {![regexp {^([^=]+)=(.+)$} $connection -> pin net]} {
                        error "BLIF connection '$connection' has no pin name"
                    }
                    lappend pins $pin $net
                }
                lappend instances [list [lindex $words 1] $pins]
            }
            .names {
                # Yosys declares its constant nets even when no cell uses them.
                if {[llength $words] != 2 || [lindex $words 1] ni {$false $true $undef}} {
                    error "BLIF holds unmapped logic: $line"
                }
                lappend constants [lindex $words 1]
            }
            .end {}
            1 {}
            default {
                error "BLIF line not understood: $line"
            }
        }
    }
    return [list $model $inputs $outputs $instances $constants]
}

# ------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------
# Ports keep their names, named wires are made SPICE-safe and the nets that
# synthesis made up are numbered.
proc net_namer {ports} {
    set names [dict create]
    set taken [dict create]
    foreach port $ports {
        dict set names $port $port
        dict set taken [string tolower $port] 1
    }
    return [list $names $taken 0]
}

proc net_name {namerVar net} {
    upvar $namerVar namer
    lassign $namer names taken serial
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    if {[string index $net 0] ne "\$"} {
        set name [regsub -all {[^A-Za-z0-9_]} [string trimright $net "\]"] "_"]
    } else {
        set name ""
    }
    while {$name eq "" || [dict exists $taken [string tolower $name]]} {
        set name "net[incr serial]"
    }
    dict set names $net $name
    dict set taken [string tolower $name] 1
    set namer [list $names $taken $serial]
    return $name
}

# ------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------
proc to_spice {blif pins allowed ports} {
    global supplies
    lassign $blif model inputs outputs instances constants
    set logic_ports [lrange $ports 0 end-2]
    if {[lsort $logic_ports] ne [lsort [concat $inputs $outputs]]} {
        error "ports of $model are {$inputs $outputs}, expected {$logic_ports}"
    }

    set namer [net_namer $ports]
    set lines [list ".subckt $model $ports"]
    set serial 0
    set open 0
    set driven {}
    foreach instance $instances {
        lassign $instance cell connections
        if {$cell ni $allowed} {
            error "cell $cell is not in the cell list"
        }
        if {![dict exists $pins $cell]} {
            error "cell $cell has no subcircuit in the kit's SPICE library"
        }
        set nodes {}
        foreach pin [dict get $pins $cell] {
            if {[info exists supplies($pin)]} {
                lappend nodes $supplies($pin)
            } elseif {[dict exists $connections $pin]} {
                set net [dict get $connections $pin]
                if {$net in {$false $true $undef}} {
                    error "pin $pin of a $cell is tied to the constant $net"
                }
                lappend nodes [net_name namer $net]
                if {$pin in {X Y Q Q_N HI LO}} {
                    lappend driven $net
                }
            } else {
                lappend nodes "open[incr open]"
            }
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $pins $cell]} {
                error "cell $cell has no pin $pin"
            }
        }
        lappend lines "x[incr serial] $nodes $cell"
    }
    foreach output $outputs {
        if {$output ni $driven} {
            error "output $output is driven by no cell"
        }
    }
    lappend lines ".ends $model"
    return $lines
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh gates_to_spice.tcl BLIF KIT_SPICE CELLS OUTPUT"
        exit 2
    }
    lassign $::argv blif_path kit_path cells_path output_path
    if {[catch {
        set blif [read_blif [slurp $blif_path]]
        set lines [to_spice $blif [kit_pins [slurp $kit_path]] [cell_list [slurp $cells_path]] $ports]
    } message]} {
        puts stderr "gates_to_spice: $message"
        exit 1
    }
    set rule "* [string repeat - 66]"
    set channel [open $output_path w]
    puts $channel "$rule\n* [file tail $output_path]   sequencer on kit cells, generated\n$rule"
    puts $channel [join $lines "\n"]
    close $channel
}
