#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# plot.tcl   line plots of whitespace tables, written as PNG
# ------------------------------------------------------------------
# usage, from the project root:
#   tclsh scripts/plot.tcl draw OUTPUT.png OPTION ...
#   tclsh scripts/plot.tcl figures LOG PREFIX NAME ... >TABLE
#   tclsh scripts/plot.tcl record RST HEADING NAME ... >TABLE

# ------------------------------------------------------------------
# Font
# ------------------------------------------------------------------
namespace eval font {
    # 5 x 7 glyphs, two rows more for descenders
    variable glyphs {
        " " {}
        "0" {.###. #...# #..## #.#.# ##..# #...# .###.}
        "1" {..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.}
        "2" {.###. #...# ....# ...#. ..#.. .#... #####}
        "3" {##### ...#. ..#.. ...#. ....# #...# .###.}
        "4" {...#. ..##. .#.#. #..#. ##### ...#. ...#.}
        "5" {##### #.... ####. ....# ....# #...# .###.}
        "6" {..##. .#... #.... ####. #...# #...# .###.}
        "7" {##### ....# ...#. ..#.. .#... .#... .#...}
        "8" {.###. #...# #...# .###. #...# #...# .###.}
        "9" {.###. #...# #...# .#### ....# ...#. .##..}
        "A" {.###. #...# #...# ##### #...# #...# #...#}
        "B" {####. #...# #...# ####. #...# #...# ####.}
        "C" {.###. #...# #.... #.... #.... #...# .###.}
        "D" {###.. #..#. #...# #...# #...# #..#. ###..}
        "E" {##### #.... #.... ####. #.... #.... #####}
        "F" {##### #.... #.... ####. #.... #.... #....}
        "G" {.###. #...# #.... #.### #...# #...# .####}
        "H" {#...# #...# #...# ##### #...# #...# #...#}
        "I" {.###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        "J" {..### ...#. ...#. ...#. ...#. #..#. .##..}
        "K" {#...# #..#. #.#.. ##... #.#.. #..#. #...#}
        "L" {#.... #.... #.... #.... #.... #.... #####}
        "M" {#...# ##.## #.#.# #.#.# #...# #...# #...#}
        "N" {#...# #...# ##..# #.#.# #..## #...# #...#}
        "O" {.###. #...# #...# #...# #...# #...# .###.}
        "P" {####. #...# #...# ####. #.... #.... #....}
        "Q" {.###. #...# #...# #...# #.#.# #..#. .##.#}
        "R" {####. #...# #...# ####. #.#.. #..#. #...#}
        "S" {.#### #.... #.... .###. ....# ....# ####.}
        "T" {##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
        "U" {#...# #...# #...# #...# #...# #...# .###.}
        "V" {#...# #...# #...# #...# #...# .#.#. ..#..}
        "W" {#...# #...# #...# #.#.# #.#.# #.#.# .#.#.}
        "X" {#...# #...# .#.#. ..#.. .#.#. #...# #...#}
        "Y" {#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..}
        "Z" {##### ....# ...#. ..#.. .#... #.... #####}
        "a" {..... ..... .###. ....# .#### #...# .####}
        "b" {#.... #.... #.##. ##..# #...# #...# ####.}
        "c" {..... ..... .###. #.... #.... #...# .###.}
        "d" {....# ....# .##.# #..## #...# #...# .####}
        "e" {..... ..... .###. #...# ##### #.... .###.}
        "f" {..##. .#..# .#... ###.. .#... .#... .#...}
        "g" {..... ..... .#### #...# #...# #...# .#### ....# .###.}
        "h" {#.... #.... #.##. ##..# #...# #...# #...#}
        "i" {..#.. ..... .##.. ..#.. ..#.. ..#.. .###.}
        "j" {...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..}
        "k" {#.... #.... #..#. #.#.. ##... #.#.. #..#.}
        "l" {.##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        "m" {..... ..... ##.#. #.#.# #.#.# #.#.# #.#.#}
        "n" {..... ..... #.##. ##..# #...# #...# #...#}
        "o" {..... ..... .###. #...# #...# #...# .###.}
        "p" {..... ..... ####. #...# #...# #...# ####. #.... #....}
        "q" {..... ..... .#### #...# #...# #...# .#### ....# ....#}
        "r" {..... ..... #.##. ##..# #.... #.... #....}
        "s" {..... ..... .###. #.... .###. ....# ####.}
        "t" {.#... .#... ###.. .#... .#... .#..# ..##.}
        "u" {..... ..... #...# #...# #...# #..## .##.#}
        "v" {..... ..... #...# #...# #...# .#.#. ..#..}
        "w" {..... ..... #...# #...# #.#.# #.#.# .#.#.}
        "x" {..... ..... #...# .#.#. ..#.. .#.#. #...#}
        "y" {..... ..... #...# #...# #...# #...# .#### ....# .###.}
        "z" {..... ..... ##### ...#. ..#.. .#... #####}
        "." {..... ..... ..... ..... ..... .##.. .##..}
        "," {..... ..... ..... ..... ..... .##.. .##.. ..#.. .#...}
        "-" {..... ..... ..... .###. ..... ..... .....}
        "+" {..... ..#.. ..#.. ##### ..#.. ..#.. .....}
        "(" {...#. ..#.. .#... .#... .#... ..#.. ...#.}
        ")" {.#... ..#.. ...#. ...#. ...#. ..#.. .#...}
        "/" {..... ....# ...#. ..#.. .#... #.... .....}
        "%" {##... ##..# ...#. ..#.. .#... #..## ...##}
        ":" {..... .##.. .##.. ..... .##.. .##.. .....}
        "=" {..... ..... ##### ..... ##### ..... .....}
        "_" {..... ..... ..... ..... ..... ..... #####}
        "'" {..#.. ..#.. .#... ..... ..... ..... .....}
    }
    variable advance 6
    variable height  9
}

proc font::width {text scale} {
    variable advance
    if {$text eq ""} {
        return 0
    }
    return [expr {([string length $text] * $advance - 1) * $scale}]
}

# Text with its top left corner at x, y, or turned a quarter turn
# anticlockwise (up) so that it reads from bottom to top from x, y
proc font::draw {x y text color {scale 1} {direction right}} {
    variable glyphs
    variable advance
    set offset 0
    foreach character [split $text ""] {
        if {![dict exists $glyphs $character]} {
            error "plot: the font has no glyph for '$character' in '$text'"
        }
        set row 0
        foreach bits [dict get $glyphs $character] {
            for {set column 0} {$column < 5} {incr column} {
                if {[string index $bits $column] ne "#"} {
                    continue
                }
                for {set i 0} {$i < $scale} {incr i} {
                    for {set j 0} {$j < $scale} {incr j} {
                        set along [expr {$offset + $column * $scale + $i}]
                        set across [expr {$row * $scale + $j}]
                        if {$direction eq "up"} {
                            canvas::point [expr {$x + $across}] [expr {$y - $along}] $color
                        } else {
                            canvas::point [expr {$x + $along}] [expr {$y + $across}] $color
                        }
                    }
                }
            }
            incr row
        }
        incr offset [expr {$advance * $scale}]
    }
}

# ------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------
namespace eval canvas {
    variable width 0
    variable height 0
    variable rows {}
    variable clip {}

    variable palette {
        white  {255 255 255}
        black  {0 0 0}
        grid   {222 222 222}
        frame  {96 96 96}
        blue   {31 90 180}
        orange {230 120 20}
        green  {30 140 60}
        red    {200 30 40}
        purple {120 60 160}
        brown  {140 90 40}
    }
}

proc canvas::color {name} {
    variable palette
    set index [lsearch -exact [dict keys $palette] $name]
    if {$index < 0} {
        error "plot: no color named $name"
    }
    return $index
}

proc canvas::new {columns lines} {
    variable width $columns
    variable height $lines
    variable rows [lrepeat $lines [lrepeat $columns [canvas::color white]]]
    variable clip {}
}

# Points outside the canvas, or outside the clip box when one is set,
# are dropped.
proc canvas::point {x y color} {
    variable width
    variable height
    variable rows
    variable clip
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} {
        return
    }
    if {[llength $clip]} {
        lassign $clip left top right bottom
        if {$x < $left || $x > $right || $y < $top || $y > $bottom} {
            return
        }
    }
    lset rows $y $x $color
}

proc canvas::fill {left top right bottom color} {
    for {set y $top} {$y <= $bottom} {incr y} {
        for {set x $left} {$x <= $right} {incr x} {
            canvas::point $x $y $color
        }
    }
}

proc canvas::box {left top right bottom color} {
    canvas::line $left $top $right $top $color
    canvas::line $right $top $right $bottom $color
    canvas::line $right $bottom $left $bottom $color
    canvas::line $left $bottom $left $top $color
}

# Bresenham line with a square pen. A dash pattern is a list of on and
# off lengths in pixels, and its phase is kept in the variable named by
# dash_state, so a dashed polyline runs on across its segments.
proc canvas::line {x0 y0 x1 y1 color {pen 1} {dash {}} {dash_state ""}} {
    if {$dash_state ne ""} {
        upvar 1 $dash_state phase
    } else {
        set phase 0
    }
    set x0 [expr {int(round($x0))}]
    set y0 [expr {int(round($y0))}]
    set x1 [expr {int(round($x1))}]
    set y1 [expr {int(round($y1))}]
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set error [expr {$dx + $dy}]
    set period [expr {[llength $dash] ? [tcl::mathop::+ {*}$dash] : 0}]
    set half [expr {($pen - 1) / 2}]
    while 1 {
        if {!$period || $phase % $period < [lindex $dash 0]} {
            for {set i 0} {$i < $pen} {incr i} {
                for {set j 0} {$j < $pen} {incr j} {
                    canvas::point [expr {$x0 - $half + $i}] [expr {$y0 - $half + $j}] $color
                }
            }
        }
        incr phase
        if {$x0 == $x1 && $y0 == $y1} {
            break
        }
        set double [expr {2 * $error}]
        if {$double >= $dy} {
            incr error $dy
            incr x0 $sx
        }
        if {$double <= $dx} {
            incr error $dx
            incr y0 $sy
        }
    }
}

proc canvas::marker {x y shape color} {
    set x [expr {int(round($x))}]
    set y [expr {int(round($y))}]
    for {set i -4} {$i <= 4} {incr i} {
        for {set j -4} {$j <= 4} {incr j} {
            switch -- $shape {
                square  {set inside [expr {abs($i) <= 3 && abs($j) <= 3}]}
                diamond {set inside [expr {abs($i) + abs($j) <= 4}]}
                circle  {set inside [expr {$i * $i + $j * $j <= 14}]}
                default {error "plot: no marker shape $shape"}
            }
            if {$inside} {
                canvas::point [expr {$x + $i}] [expr {$y + $j}] $color
            }
        }
    }
}

# ------------------------------------------------------------------
# PNG
# ------------------------------------------------------------------
namespace eval png {
    variable signature "\x89PNG\r\n\x1a\n"
}

proc png::chunk {type data} {
    set body [encoding convertto iso8859-1 $type]$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

# 8-bit palette image, every line with filter type 0
proc png::write {path} {
    variable signature
    set palette ""
    dict for {name rgb} $canvas::palette {
        append palette [binary format c3 $rgb]
    }
    set pixels ""
    foreach row $canvas::rows {
        append pixels [binary format cc* 0 $row]
    }
    set header [binary format IIccccc $canvas::width $canvas::height 8 3 0 0 0]
    set handle [open $path wb]
    puts -nonewline $handle $signature
    puts -nonewline $handle [png::chunk IHDR $header]
    puts -nonewline $handle [png::chunk PLTE $palette]
    puts -nonewline $handle [png::chunk tEXt "Software\0Generated by scripts/plot.tcl"]
    puts -nonewline $handle [png::chunk IDAT [zlib compress $pixels 9]]
    puts -nonewline $handle [png::chunk IEND ""]
    close $handle
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
namespace eval table {}

# A table is a dict of the column names and the rows. Blank lines are
# skipped, and any other line that does not hold one number for each
# name is an error.
proc table::load {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            foreach field $fields {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $field]} {
                    error "table: $path line $number: '$field' is no column name, and a table begins with its names"
                }
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "table: $path line $number: [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "table: $path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $names]} {
        error "table: $path is empty"
    }
    if {![llength $rows]} {
        error "table: $path has no rows"
    }
    return [dict create names $names rows $rows]
}

# Values of an expression over each row, the columns bound by name
proc table::evaluate {table expression source} {
    set names [dict get $table names]
    if {[lsearch -exact $names $expression] >= 0} {
        set expression "\$$expression"
    }
    proc ::table::row $names [list expr $expression]
    set values {}
    set number 0
    foreach row [dict get $table rows] {
        incr number
        if {[catch {::table::row {*}$row} value]} {
            error "table: $source row $number: $expression: $value"
        }
        if {![string is double -strict $value]} {
            error "table: $source row $number: $expression gives '$value', not a number"
        }
        lappend values $value
    }
    return $values
}

# Figures that signoff sim printed, one line for each case, as in
# "gain typical fif=2e6: conv_gain_db=11.2, gain_i_db=11.3". The swept
# setting, when there is one, becomes the first column.
proc table::figures {log prefix names} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set sweep ""
    set rows {}
    foreach line [split $text "\n"] {
        if {[string first "$prefix" $line] != 0} {
            continue
        }
        set rest [string range $line [string length $prefix] end]
        if {![regexp {^(?: (\w+)=([^:\s]+))?: (.*)$} $rest -> setting value list]} {
            continue
        }
        if {$sweep eq "" && ![llength $rows]} {
            set sweep $setting
        } elseif {$setting ne $sweep} {
            error "figures: $log mixes the settings '$sweep' and '$setting' after '$prefix'"
        }
        set figures [dict create]
        foreach word [split $list ","] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $word -> name figure]} {
                dict set figures $name $figure
            }
        }
        set row {}
        if {$sweep ne ""} {
            if {![string is double -strict $value]} {
                error "figures: $log: $sweep=$value is not a number"
            }
            lappend row $value
        }
        foreach name $names {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "figures: $log: '$line' has no figure $name"
            }
            lappend row [dict get $figures $name]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "figures: $log has no line of figures that begins '$prefix'"
    }
    if {$sweep ne ""} {
        set rows [lsort -real -index 0 $rows]
        set names [linsert $names 0 $sweep]
    }
    return [join [lmap row [concat [list $names] $rows] {join $row " "}] "\n"]
}

# Columns of a reStructuredText simple table under a numbered heading,
# named by their titles in lower case with every other character run
# taken as an underscore ("aoc (mV)" is aoc_mv). Every cell asked for
# must hold a number.
proc table::record {path heading names} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set start [lsearch -exact $lines $heading]
    if {$start < 0 || ![regexp {^=+$} [lindex $lines $start+1]]} {
        error "record: $path has no heading '$heading'"
    }
    set rules {}
    for {set n [expr {$start + 2}]} {$n < [llength $lines] && [llength $rules] < 3} {incr n} {
        set line [lindex $lines $n]
        if {[regexp {^=+( +=+)*$} $line]} {
            lappend rules $n
        } elseif {![llength $rules] && [string trim $line] ne "" && [regexp {^=+$} [lindex $lines $n+1]]} {
            break
        }
    }
    if {[llength $rules] < 3} {
        error "record: $path has no table under '$heading'"
    }
    lassign $rules top middle bottom

    set spans [regexp -all -indices -inline {=+} [lindex $lines $top]]
    set titles {}
    foreach span $spans {
        lassign $span first last
        set title [string tolower [string trim [string range [lindex $lines $top+1] $first $last]]]
        lappend titles [string trim [regsub -all {[^a-z0-9]+} $title _] _]
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $titles $name]
        if {$index < 0} {
            error "record: the table under '$heading' in $path has no column $name (it has [join $titles {, }])"
        }
        lappend columns $index
    }

    set rows {}
    for {set n [expr {$middle + 1}]} {$n < $bottom} {incr n} {
        set line [lindex $lines $n]
        set row {}
        foreach index $columns name $names {
            # the last column runs to the end of the line
            lassign [lindex $spans $index] first last
            if {$index == [llength $spans] - 1} {
                set last end
            }
            set cell [string trim [string range $line $first $last]]
            if {![string is double -strict $cell]} {
                error "record: $path line [expr {$n + 1}]: column $name holds '$cell', not a number"
            }
            lappend row $cell
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "record: the table under '$heading' in $path has no rows"
    }
    return [join [lmap row [concat [list $names] $rows] {join $row " "}] "\n"]
}

# ------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------
namespace eval plot {
    variable colors  {blue orange green red purple brown}
    variable markers {circle square diamond}
}

# Step of 1, 2 or 5 times a power of ten, giving about count ticks
proc plot::nice_step {span count} {
    set raw [expr {$span / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {
            return [expr {$factor * $power}]
        }
    }
}

proc plot::decimals {step} {
    if {$step >= 1} {
        return 0
    }
    return [expr {int(ceil(-log10($step) - 1e-9))}]
}

proc plot::label {value decimals} {
    set text [format %.${decimals}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Range and ticks of a linear axis. The range is widened to whole steps
# unless it was given.
proc plot::linear_axis {low high given} {
    if {[llength $given]} {
        lassign $given low high
    }
    if {$high <= $low} {
        set middle $low
        set low [expr {$middle - max(1.0, abs($middle) * 0.1)}]
        set high [expr {$middle + max(1.0, abs($middle) * 0.1)}]
    }
    set step [plot::nice_step [expr {$high - $low}] 5]
    if {![llength $given]} {
        set low [expr {floor($low / $step + 1e-9) * $step}]
        set high [expr {ceil($high / $step - 1e-9) * $step}]
    }
    set decimals [plot::decimals $step]
    set ticks {}
    for {set n [expr {int(ceil($low / $step - 1e-9))}]} {$n * $step <= $high + 1e-9 * $step} {incr n} {
        set value [expr {$n * $step}]
        lappend ticks $value [plot::label $value $decimals]
    }
    return [dict create low $low high $high ticks $ticks log 0]
}

# Range and ticks of a logarithmic axis, at 1, 2 and 5 of each decade
proc plot::log_axis {low high given} {
    if {[llength $given]} {
        lassign $given low high
    }
    if {$low <= 0} {
        error "plot: a logarithmic axis cannot hold $low"
    }
    if {$high <= $low} {
        set high [expr {$low * 10.0}]
    }
    set ticks {}
    for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
        foreach factor {1 2 5} {
            set value [expr {$factor * 10.0 ** $decade}]
            if {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9)} {
                lappend ticks $value [plot::label $value [expr {max(0, -$decade)}]]
            }
        }
    }
    return [dict create low $low high $high ticks $ticks log 1]
}

proc plot::position {axis value first last} {
    set low [dict get $axis low]
    set high [dict get $axis high]
    if {[dict get $axis log]} {
        set share [expr {log($value / $low) / log($high / $low)}]
    } else {
        set share [expr {($value - $low) / ($high - $low)}]
    }
    return [expr {$first + $share * ($last - $first)}]
}

# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------
proc plot::legend {panel left top right bottom} {
    set entries [dict get $panel series]
    if {![llength $entries]} {
        return
    }
    set width 0
    foreach series $entries {
        set width [expr {max($width, [font::width [dict get $series label] 1])}]
    }
    set box_width [expr {$width + 36}]
    set box_height [expr {[llength $entries] * 12 + 6}]
    switch -- [dict get $panel legend] {
        top-right    {set x [expr {$right - $box_width - 6}]; set y [expr {$top + 6}]}
        top-left     {set x [expr {$left + 6}]; set y [expr {$top + 6}]}
        bottom-right {set x [expr {$right - $box_width - 6}]; set y [expr {$bottom - $box_height - 6}]}
        bottom-left  {set x [expr {$left + 6}]; set y [expr {$bottom - $box_height - 6}]}
        default      {error "plot: no legend place [dict get $panel legend]"}
    }
    canvas::fill $x $y [expr {$x + $box_width}] [expr {$y + $box_height}] [canvas::color white]
    canvas::box $x $y [expr {$x + $box_width}] [expr {$y + $box_height}] [canvas::color frame]
    set row [expr {$y + 4}]
    foreach series $entries {
        set color [canvas::color [dict get $series color]]
        set middle [expr {$row + 4}]
        switch -- [dict get $series kind] {
            line   {canvas::line [expr {$x + 5}] $middle [expr {$x + 27}] $middle $color 2}
            dashed {canvas::line [expr {$x + 5}] $middle [expr {$x + 27}] $middle $color 2 {6 4}}
            points {canvas::marker [expr {$x + 16}] $middle [dict get $series marker] $color}
        }
        font::draw [expr {$x + 32}] $row [dict get $series label] [canvas::color black]
        incr row 12
    }
}

# Options of the draw command:
#   -size WIDTHxHEIGHT, -title TEXT, -x TITLE, -xrange {LOW HIGH}, -xlog
#   -y TITLE, -yrange {LOW HIGH}, -legend top-right|top-left|bottom-right|bottom-left
#   -line|-dashed|-points TABLE XEXPR YEXPR LABEL
#   -panel
# XEXPR and YEXPR are expressions over the column names ($time * 1e6), or
# a bare column name. -panel starts another panel below on the same x
# axis, and -y, -yrange, -legend and the series after it belong to it.
proc plot::parse {arguments} {
    variable colors
    variable markers
    set settings [dict create size 640x400 title "" x_title "" x_range {} x_log 0]
    set blank [dict create y_title "" y_range {} legend top-right series {}]
    set panels [list $blank]
    set color_count 0
    set marker_count 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -size - -title - -x - -xrange - -y - -yrange - -legend {
                if {![llength $arguments]} {
                    error "plot: $option needs a value"
                }
                set arguments [lassign $arguments value]
                switch -- $option {
                    -size   {dict set settings size $value}
                    -title  {dict set settings title $value}
                    -x      {dict set settings x_title $value}
                    -xrange {dict set settings x_range $value}
                    -y      {lset panels end [dict replace [lindex $panels end] y_title $value]}
                    -yrange {lset panels end [dict replace [lindex $panels end] y_range $value]}
                    -legend {lset panels end [dict replace [lindex $panels end] legend $value]}
                }
            }
            -xlog {
                dict set settings x_log 1
            }
            -panel {
                lappend panels $blank
            }
            -line - -dashed - -points {
                if {[llength $arguments] < 4} {
                    error "plot: $option needs a table, two expressions and a label"
                }
                set arguments [lassign $arguments path x_expression y_expression label]
                set series [dict create kind [string range $option 1 end] path $path \
                    x $x_expression y $y_expression label $label \
                    color [lindex $colors [expr {$color_count % [llength $colors]}]] \
                    marker [lindex $markers [expr {$marker_count % [llength $markers]}]]]
                incr color_count
                if {$option eq "-points"} {
                    incr marker_count
                }
                set panel [lindex $panels end]
                dict lappend panel series $series
                lset panels end $panel
            }
            default {
                error "plot: unknown option $option"
            }
        }
    }
    foreach range [list [dict get $settings x_range] {*}[lmap panel $panels {dict get $panel y_range}]] {
        if {[llength $range] && ([llength $range] != 2 || ![string is double -strict [lindex $range 0]]
                || ![string is double -strict [lindex $range 1]] || [lindex $range 1] <= [lindex $range 0])} {
            error "plot: a range is two increasing numbers, not '$range'"
        }
    }
    if {![regexp {^(\d+)x(\d+)$} [dict get $settings size] -> width height] || $width < 200 || $height < 150} {
        error "plot: size [dict get $settings size] is not WIDTHxHEIGHT of at least 200x150"
    }
    foreach panel $panels {
        if {![llength [dict get $panel series]]} {
            error "plot: a panel has no series"
        }
    }
    return [list $settings $panels]
}

proc plot::draw {output arguments} {
    lassign [plot::parse $arguments] settings panels
    regexp {^(\d+)x(\d+)$} [dict get $settings size] -> width height

    # series values, each table read once
    set tables [dict create]
    set x_values {}
    set panel_number 0
    foreach panel $panels {
        set y_values {}
        set filled {}
        foreach series [dict get $panel series] {
            set path [dict get $series path]
            if {![dict exists $tables $path]} {
                dict set tables $path [table::load $path]
            }
            set table [dict get $tables $path]
            set xs [table::evaluate $table [dict get $series x] $path]
            set ys [table::evaluate $table [dict get $series y] $path]
            if {[dict get $settings x_log]} {
                foreach value $xs {
                    if {$value <= 0} {
                        error "plot: $path: $value cannot go on a logarithmic axis"
                    }
                }
            }
            lappend x_values {*}$xs
            lappend y_values {*}$ys
            lappend filled [dict replace $series xs $xs ys $ys]
        }
        dict set panel series $filled
        dict set panel values $y_values
        lset panels $panel_number $panel
        incr panel_number
    }
    set x_low [tcl::mathfunc::min {*}$x_values]
    set x_high [tcl::mathfunc::max {*}$x_values]
    if {[dict get $settings x_log]} {
        set x_axis [plot::log_axis $x_low $x_high [dict get $settings x_range]]
    } else {
        set x_axis [plot::linear_axis $x_low $x_high [dict get $settings x_range]]
    }

    canvas::new $width $height
    set black [canvas::color black]
    set grid [canvas::color grid]
    set frame [canvas::color frame]

    # title, at double size where it fits
    set title [dict get $settings title]
    set scale [expr {[font::width $title 2] <= $width - 20 ? 2 : 1}]
    font::draw [expr {($width - [font::width $title $scale]) / 2}] 8 $title $black $scale

    set left 70
    set right [expr {$width - 16}]
    set top 36
    set bottom [expr {$height - 46}]
    set gap 14
    set count [llength $panels]
    set panel_height [expr {($bottom - $top - ($count - 1) * $gap) / $count}]

    set panel_top $top
    set number 0
    foreach panel $panels {
        incr number
        set panel_bottom [expr {$panel_top + $panel_height}]
        set values [dict get $panel values]
        set y_axis [plot::linear_axis [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [dict get $panel y_range]]

        # grid and ticks
        foreach {value text} [dict get $x_axis ticks] {
            set x [expr {round([plot::position $x_axis $value $left $right])}]
            canvas::line $x $panel_top $x $panel_bottom $grid
            canvas::line $x $panel_bottom $x [expr {$panel_bottom + 4}] $frame
            if {$number == $count} {
                font::draw [expr {$x - [font::width $text 1] / 2}] [expr {$panel_bottom + 7}] $text $black
            }
        }
        set label_width 0
        foreach {value text} [dict get $y_axis ticks] {
            set y [expr {round([plot::position $y_axis $value $panel_bottom $panel_top])}]
            canvas::line $left $y $right $y $grid
            canvas::line [expr {$left - 4}] $y $left $y $frame
            font::draw [expr {$left - 7 - [font::width $text 1]}] [expr {$y - 3}] $text $black
            set label_width [expr {max($label_width, [font::width $text 1])}]
        }
        canvas::box $left $panel_top $right $panel_bottom $frame

        # y title, turned, centred on the panel
        set y_title [dict get $panel y_title]
        set x [expr {max(2, $left - 7 - $label_width - 14)}]
        font::draw $x [expr {($panel_top + $panel_bottom + [font::width $y_title 1]) / 2}] $y_title $black 1 up

        # series, clipped to the panel
        set canvas::clip [list [expr {$left + 1}] [expr {$panel_top + 1}] [expr {$right - 1}] [expr {$panel_bottom - 1}]]
        foreach series [dict get $panel series] {
            set color [canvas::color [dict get $series color]]
            set points {}
            foreach xv [dict get $series xs] yv [dict get $series ys] {
                lappend points [plot::position $x_axis $xv $left $right] [plot::position $y_axis $yv $panel_bottom $panel_top]
            }
            switch -- [dict get $series kind] {
                points {
                    foreach {x y} $points {
                        canvas::marker $x $y [dict get $series marker] $color
                    }
                }
                line - dashed {
                    set dash [expr {[dict get $series kind] eq "dashed" ? {6 4} : {}}]
                    set phase 0
                    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
                        if {$x1 eq ""} {
                            break
                        }
                        canvas::line $x0 $y0 $x1 $y1 $color 2 $dash phase
                    }
                    if {[llength $points] == 2} {
                        canvas::line {*}$points {*}$points $color 2
                    }
                }
            }
        }
        set canvas::clip {}
        plot::legend $panel $left $panel_top $right $panel_bottom
        set panel_top [expr {$panel_bottom + $gap}]
    }

    set x_title [dict get $settings x_title]
    font::draw [expr {($left + $right - [font::width $x_title 1]) / 2}] [expr {$height - 18}] $x_title $black

    png::write $output
    puts "plot: $output, ${width}x$height, [file size $output] bytes"
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set arguments [lassign $::argv command]
    set usage "usage: tclsh scripts/plot.tcl draw OUTPUT.png OPTION ... | figures LOG PREFIX NAME ... | record RST HEADING NAME ..."
    if {[catch {
        switch -- $command {
            draw {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                plot::draw [lindex $arguments 0] [lrange $arguments 1 end]
            }
            figures {
                if {[llength $arguments] < 3} {
                    error $usage
                }
                puts [table::figures [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
            }
            record {
                if {[llength $arguments] < 3} {
                    error $usage
                }
                puts [table::record [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
