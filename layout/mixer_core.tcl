# ------------------------------------------------------------------
# mixer_core.tcl   drawn switching core and final LO drivers
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl
# It writes build/layout/mixer_core.gds.

set out_dir build/layout
file mkdir $out_dir

# ------------------------------------------------------------------
# Device sizes, total width in um and fingers
# ------------------------------------------------------------------
set sizes {
    switch  {sky130_fd_pr__nfet_01v8_lvt 80 8}
    nand_p  {sky130_fd_pr__pfet_01v8     24 4}
    nand_n  {sky130_fd_pr__nfet_01v8     8  2}
    inv_p   {sky130_fd_pr__pfet_01v8     40 8}
    inv_n   {sky130_fd_pr__nfet_01v8     32 4}
}
set gate_length 0.15

# ------------------------------------------------------------------
# Pitches of the kit generator and of the wiring
# ------------------------------------------------------------------
set finger_pitch 0.48
set line_width   0.40
set line_space   0.35
set track_width  0.34
set track_pitch  0.75
set bar_height   0.66
set rail_width   1.00

# Metal3 tracks, from top to bottom in each band. Every net that belongs
# to one phase (lo, g and the outputs) runs between two vss shields and
# outside the rows of device bars, so each phase crosses the same lines
# and no phase sees a neighbour that another lacks. The shared nets run
# over the devices. local carries nd and the pair mid nodes, and stack
# carries sn, each cut to its own group.
set upper  {shield lo0 shield lo90 shield lo180 shield lo270 shield g0 shield g90 shield g180 shield g270 shield}
set middle {shield rf shield run local stack shield}
set lower  {shield ip shield in shield qp shield qn shield}

# ------------------------------------------------------------------
# Drawing helpers, in um on the 5 nm grid
# ------------------------------------------------------------------
snap internal
proc grid {value} {
    return [expr {int(round($value / 0.005))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Guard ring extent of the kit generator about the device centre, read
# from its output for L = 0.15
proc half_width {type nf} {
    if {[string match *pfet* $type]} {
        return [expr {$nf * 0.24 + 0.835}]
    }
    return [expr {$nf * 0.24 + 0.78}]
}

proc half_height {type finger_width} {
    if {[string match *pfet* $type]} {
        return [expr {$finger_width / 2.0 + 1.095}]
    }
    return [expr {$finger_width / 2.0 + 0.995}]
}

# ------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------
# The bands above and below the devices start clear of the tallest gate
# strap. The rails close each side one space beyond its last track.
set tallest 0
set strap_reach 0
dict for {role size} $sizes {
    lassign $size type total nf
    set finger_width [expr {double($total) / $nf}]
    set tallest [expr {max($tallest, [half_height $type $finger_width])}]
    set strap_reach [expr {max($strap_reach, $finger_width / 2.0 + 0.435)}]
}
set band_edge [expr {$strap_reach + 0.6}]

# every track as {name y}, shields numbered
set track_list {}
set shield_count 0
proc place_band {names first step} {
    global track_list shield_count
    set y $first
    foreach name $names {
        if {$name eq "shield"} {
            set name shield[incr shield_count]
        }
        lappend track_list [list $name $y]
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}
set middle_top [expr {([llength $middle] - 1) * $track_pitch / 2.0}]
set upper_end [place_band $upper $band_edge $track_pitch]
place_band $middle $middle_top [expr {-$track_pitch}]
set lower_end [place_band $lower [expr {-$band_edge}] [expr {-$track_pitch}]]
if {$middle_top + $track_pitch > $band_edge} {
    error "the middle band does not fit between the device bands"
}

set top_inner    [expr {max($tallest, $upper_end) + 0.6}]
set top_outer    [expr {$top_inner + $rail_width}]
set bottom_inner [expr {-max($tallest, -$lower_end) - 0.6}]
set bottom_outer [expr {$bottom_inner - $rail_width}]
set line_top     [expr {$upper_end + 0.4}]
set line_bottom  [expr {$lower_end - 0.4}]

proc track_y {net} {
    global track_list
    foreach entry $track_list {
        lassign $entry name y
        if {$name eq $net} {
            return $y
        }
    }
    error "no track $net"
}

load mixer_core -silent
box values 0 0 0 0

# via2 taps as {x track net}, the x extent of every net, and the vss
# lines that hold the shields
set taps {}
set vss_lines {}
set extents [dict create]

proc tap {x track net} {
    global taps extents
    lappend taps [list $x $track $net]
    if {[dict exists $extents $net]} {
        lassign [dict get $extents $net] low high
        dict set extents $net [list [expr {min($low, $x)}] [expr {max($high, $x)}] $track]
    } else {
        dict set extents $net [list $x $x $track]
    }
}

# ------------------------------------------------------------------
# One device with its source, drain and gate lines
# ------------------------------------------------------------------
# The outer diffusion strips are one terminal (outer), the inner ones
# the other (inner). Each terminal is combed onto horizontal metal2
# bars that end on a vertical metal2 line beside the device; the gate
# contacts alternate top and bottom at L = 0.15, so both rows are
# strapped on metal1 and joined on the right. Supply terminals drop
# onto the rails; the others meet their metal3 track with via2.
proc device {name role x_left outer inner gate} {
    global sizes gate_length finger_pitch line_width line_space bar_height
    global top_inner bottom_inner
    lassign [dict get $sizes $role] type total nf
    set w [expr {double($total) / $nf}]
    set hw [half_width $type $nf]
    set pfet [string match *pfet* $type]

    set x_outer [expr {$x_left + $line_width / 2.0}]
    set cx [expr {$x_outer + $line_width / 2.0 + $line_space + $hw}]
    set x_inner [expr {$cx + $hw + $line_space + $line_width / 2.0}]
    set x_gate [expr {$x_inner + $line_width + $line_space}]

    # place
    box values [grid $cx] 0 [grid $cx] 0
    if {$pfet} {
        set guard {viagt 100}
    } else {
        set guard {viagb 100}
    }
    magic::gencell sky130::$type $name w $w l $gate_length nf $nf \
        guard 1 full_metal 1 topc 1 botc 1 {*}$guard
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {[grid $cx] - ($bx1 + $bx2) / 2}]
    set dy [expr {0 - ($by1 + $by2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear

    # dummy gates, floating, one poly pitch beyond each diffusion end
    set diff_edge [expr {$nf * 0.24 + 0.145}]
    set poly_top [expr {$w / 2.0 + 0.13}]
    foreach side {-1 1} {
        set near [expr {$cx + $side * ($diff_edge + 0.08)}]
        set far [expr {$cx + $side * ($diff_edge + 0.23)}]
        rect poly $near [expr {-$poly_top}] $far $poly_top
    }

    # source and drain combs
    set bars [expr {2 * max(1, int($w / 2.5))}]
    set bar_pitch [expr {$w / $bars}]
    for {set b 0} {$b < $bars} {incr b} {
        set yc [expr {-$w / 2.0 + ($b + 0.5) * $bar_pitch}]
        set y1 [expr {$yc - $bar_height / 2.0}]
        set y2 [expr {$yc + $bar_height / 2.0}]
        set parity [expr {$b % 2}]
        set first ""
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xs [expr {$cx + ($i - $nf / 2.0) * $finger_pitch}]
            rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            rect via1 [expr {$xs - 0.13}] [expr {$y1 + 0.03}] [expr {$xs + 0.13}] [expr {$y2 - 0.03}]
            if {$first eq ""} { set first $xs }
            set last $xs
        }
        if {$parity == 0} {
            rect metal2 [expr {$x_outer - $line_width / 2.0}] $y1 [expr {$last + 0.13}] $y2
        } else {
            rect metal2 [expr {$first - 0.13}] $y1 [expr {$x_inner + $line_width / 2.0}] $y2
        }
    }

    # gate straps, bottom row on even fingers and top row on odd ones
    set pad_low [expr {$w / 2.0 + 0.205}]
    set pad_high [expr {$w / 2.0 + 0.435}]
    set first_bottom [expr {$cx + (0.5 - $nf / 2.0) * $finger_pitch - 0.145}]
    set first_top [expr {$cx + (1.5 - $nf / 2.0) * $finger_pitch - 0.145}]
    set gate_right [expr {$x_gate + $line_width / 2.0}]
    rect metal1 $first_bottom [expr {-$pad_high}] $gate_right [expr {-$pad_low}]
    rect metal1 $first_top $pad_low $gate_right $pad_high
    rect metal1 [expr {$x_gate - $line_width / 2.0}] [expr {-$pad_high}] $gate_right $pad_high
    rect via1 [expr {$x_gate - 0.13}] -0.13 [expr {$x_gate + 0.13}] 0.13

    # guard ring onto its rail. The strap stays under 3 um wide, because
    # once the bands made it taller than 3 um the ring and strap counted
    # as wide metal1 and needed 0.28 um to the gate straps.
    set guard_x [expr {min($nf * 0.24 + 0.545, 1.4)}]
    if {$pfet} {
        rect metal1 [expr {$cx - $guard_x}] [expr {$w / 2.0 + 0.75}] [expr {$cx + $guard_x}] $top_inner
    } else {
        rect metal1 [expr {$cx - $guard_x}] [expr {-$w / 2.0 - 0.75}] [expr {$cx + $guard_x}] $bottom_inner
    }

    # terminal lines
    foreach x [list $x_outer $x_inner $x_gate] net [list $outer $inner $gate] {
        terminal_line $x $net
    }
    return [expr {$x_gate + $line_width / 2.0 + $line_space}]
}

proc terminal_line {x net} {
    global line_width top_inner top_outer bottom_inner bottom_outer line_top line_bottom
    global vss_lines
    set x1 [expr {$x - $line_width / 2.0}]
    set x2 [expr {$x + $line_width / 2.0}]
    switch -- $net {
        vdd {
            rect metal2 $x1 $line_bottom $x2 [expr {$top_outer - 0.1}]
            rect via1 [expr {$x - 0.13}] [expr {$top_inner + 0.2}] [expr {$x + 0.13}] [expr {$top_outer - 0.2}]
        }
        vss {
            rect metal2 $x1 [expr {$bottom_outer + 0.1}] $x2 $line_top
            rect via1 [expr {$x - 0.13}] [expr {$bottom_outer + 0.2}] [expr {$x + 0.13}] [expr {$bottom_inner - 0.2}]
            lappend vss_lines $x
        }
        default {
            rect metal2 $x1 $line_bottom $x2 $line_top
            lassign [split $net :] track name
            if {$name eq ""} { set name $track }
            tap $x $track $name
        }
    }
}

# ------------------------------------------------------------------
# Four identical groups: final driver, then the pair it opens
# ------------------------------------------------------------------
# Path of each phase: rf-side gate, output-side gate and output. The
# output-side gate of each pair is the phase a quarter period earlier.
set groups {
    0   IP 270 ip
    90  QP 0   qp
    180 IN 90  in
    270 QN 180 qn
}

set x 0.0
foreach {phase path earlier output} $groups {
    set nd local:nd$phase
    set sn stack:sn$phase
    set mid local:m$path

    set x [device MPA$phase nand_p $x vdd $nd lo$phase]
    set x [device MPB$phase nand_p $x vdd $nd run]
    set x [device MNA$phase nand_n $x $sn $nd lo$phase]
    set x [device MNB$phase nand_n $x vss $sn run]
    set x [device MPI$phase inv_p  $x vdd g$phase $nd]
    set x [device MNI$phase inv_n  $x vss g$phase $nd]
    set x [device MS${path}a switch $x rf $mid g$phase]
    set x [device MS${path}b switch $x $output $mid g$earlier]
}

# The vdd line that opens the next group closes the last one too, so the
# last output-side gate line has the same neighbour as the other three.
set x_closing [expr {$x + $line_width / 2.0}]
terminal_line $x_closing vdd
set x_end [expr {$x_closing + $line_width / 2.0 + $line_space}]

# ------------------------------------------------------------------
# Tracks, vias and rails
# ------------------------------------------------------------------
set half_track [expr {$track_width / 2.0}]
dict for {net extent} $extents {
    lassign $extent low high track
    set y [track_y $track]
    if {$track in {local stack}} {
        set x1 [expr {$low - 0.3}]
        set x2 [expr {$high + 0.3}]
    } else {
        set x1 0.0
        set x2 $x_end
    }
    rect metal3 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
}
foreach entry $taps {
    lassign $entry xt track net
    set y [track_y $track]
    rect via2 [expr {$xt - 0.14}] [expr {$y - 0.14}] [expr {$xt + 0.14}] [expr {$y + 0.14}]
}

# shields, tied to every vss line they cross
foreach entry $track_list {
    lassign $entry name y
    if {![string match shield* $name]} {
        continue
    }
    rect metal3 0.0 [expr {$y - $half_track}] $x_end [expr {$y + $half_track}]
    foreach xv $vss_lines {
        rect via2 [expr {$xv - 0.14}] [expr {$y - 0.14}] [expr {$xv + 0.14}] [expr {$y + 0.14}]
    }
}

rect metal1 0.0 $top_inner $x_end $top_outer
rect metal1 0.0 $bottom_outer $x_end $bottom_inner

# ------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------
set port_order {rf lo0 lo90 lo180 lo270 run ip in qp qn vdd vss}
set index 1
foreach net $port_order {
    switch -- $net {
        vdd { label_at vdd metal1 0.5 [expr {($top_inner + $top_outer) / 2.0}] }
        vss { label_at vss metal1 0.5 [expr {($bottom_inner + $bottom_outer) / 2.0}] }
        ip - in - qp - qn { label_at $net metal3 [expr {$x_end - 0.5}] [track_y $net] }
        default { label_at $net metal3 0.5 [track_y $net] }
    }
    port make $index
    incr index
}
foreach net {g0 g90 g180 g270} {
    label_at $net metal3 [expr {$x_end / 2.0}] [track_y $net]
}

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------
select top cell
puts "mixer_core: [format %.2f $x_end] um by [format %.2f [expr {$top_outer - $bottom_outer}]] um"
gds write $out_dir/mixer_core.gds
quit -noprompt
