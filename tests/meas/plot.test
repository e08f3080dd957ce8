# ------------------------------------------------------------------
# plot.test   PNG writer, tables and record readers of plot.tcl
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts plot.tcl]

# Chunks of a PNG file as a list of type, data and whether the CRC checks
proc chunks {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    if {[string range $bytes 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "no PNG signature"
    }
    set chunks {}
    set offset 8
    while {$offset < [string length $bytes]} {
        binary scan $bytes @${offset}Ia4 length type
        set body [string range $bytes [expr {$offset + 4}] [expr {$offset + 7 + $length}]]
        binary scan $bytes @[expr {$offset + 8 + $length}]Iu crc
        lappend chunks $type [string range $body 4 end] [expr {$crc == [zlib crc32 $body]}]
        incr offset [expr {12 + $length}]
    }
    return $chunks
}

set table [makeFile "frequency gain\n1 10.5\n2 10.1\n\n4 9.2\n8 7.7\n" plot_table.txt]

test png-signature "a plot begins with the PNG signature" -setup {
    set path [file join [temporaryDirectory] plot_signature.png]
} -body {
    plot::draw $path [list -title "Gain" -line $table frequency gain model]
    set handle [open $path rb]
    set head [read $handle 8]
    close $handle
    set head
} -cleanup {
    file delete $path
} -match glob -output "plot: *" -result "\x89PNG\r\n\x1a\n"

test png-size "the IHDR holds the width and height asked for" -setup {
    set path [file join [temporaryDirectory] plot_size.png]
} -body {
    plot::draw $path [list -size 320x200 -xlog -points $table frequency gain transistors]
    binary scan [lindex [chunks $path] 1] II width height
    list [lindex [chunks $path] 0] $width $height
} -cleanup {
    file delete $path
} -match glob -output "plot: *" -result {IHDR 320 200}

test png-crc "every chunk CRC checks and the image ends with IEND" -setup {
    set path [file join [temporaryDirectory] plot_crc.png]
} -body {
    plot::draw $path [list -line $table frequency gain a -panel -y "dB" -dashed $table frequency {$gain - 1} b]
    set chunks [chunks $path]
    list [lmap {type data good} $chunks {set type}] [lmap {type data good} $chunks {set good}]
} -cleanup {
    file delete $path
} -match glob -output "plot: *" -result {{IHDR PLTE IDAT IEND} {1 1 1 1}}

test png-pixels "the image data inflates to one filter byte and a pixel for each point" -setup {
    set path [file join [temporaryDirectory] plot_pixels.png]
} -body {
    plot::draw $path [list -size 300x160 -line $table frequency gain a]
    set chunks [chunks $path]
    set data [lindex $chunks [expr {[lsearch -exact $chunks IDAT] + 1}]]
    string length [zlib decompress $data]
} -cleanup {
    file delete $path
} -match glob -output "plot: *" -result [expr {160 * 301}]

test table-unparsable "a table with a line that is not numbers is an error" -setup {
    set path [makeFile "time out\n0 1\n1 n/a\n2 3\n" plot_bad.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*line 3: 'n/a' is not a number"

test table-short-line "a line with a missing field is an error" -setup {
    set path [makeFile "time out\n0 1\n1\n" plot_short.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*line 3: 1 fields for 2 columns"

test table-nan "nan in a table is an error" -setup {
    set path [makeFile "time out\n0 nan\n" plot_nan.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*'nan' is not a number"

test table-no-header "a table must begin with its column names" -setup {
    set path [makeFile "0 1\n1 2\n" plot_bare.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*is no column name*"

test table-expression "expressions read the columns by name" -body {
    table::evaluate [table::load $table] {$frequency * 1e6 + $gain} $table
} -result {1000010.5 2000010.1 4000009.2 8000007.7}

test font-missing-glyph "text outside the font is an error" -setup {
    set path [file join [temporaryDirectory] plot_glyph.png]
} -body {
    plot::draw $path [list -title "Gain \u00b5" -line $table frequency gain a]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "*no glyph*"

test figures-sweep "printed figures become a table sorted on the swept setting" -setup {
    set log [makeFile "gain typical fif=4e6: conv_gain_db=18.1, gain_i_db=18.2\ngain typical fif=1e6: conv_gain_db=19.0, gain_i_db=19.1\nrow gain, met\n" plot_gain.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -result "fif conv_gain_db\n1e6 19.0\n4e6 18.1"

test figures-failed-case "a case printed without its figure is an error" -setup {
    set log [makeFile "gain typical fif=1e6: conv_gain_db=19.0\ngain typical fif=2e6: failed: ngspice error\n" plot_failed.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -returnCodes error -match glob -result "*has no figure conv_gain_db"

test figures-none "a log without the lines asked for is an error" -setup {
    set log [makeFile "model typical failed\n" plot_none.log]
} -body {
    table::figures $log "model typical" {ron_ohm}
} -returnCodes error -match glob -result "*has no line of figures*"

set record_text {Heading
=======

1 Gain against input level
==========================

The table gives the worse of the I and Q gains in dB at each level.

============ ============ ============ ============ ============
aoc (mV)     Power (dBm)  typical      slow_cold    fast_hot
============ ============ ============ ============ ============
10           -36.02       18.91        no figure    18.40
220          -9.15        17.20        16.80        17.00
============ ============ ============ ============ ============

2 Input 1 dB compression
========================
}

test record-columns "record columns are read by their titles" -setup {
    set path [makeFile $record_text plot_record.rst]
} -body {
    table::record $path "1 Gain against input level" {aoc_mv power_dbm typical}
} -result "aoc_mv power_dbm typical\n10 -36.02 18.91\n220 -9.15 17.20"

test record-no-figure "a cell without a number is an error" -setup {
    set path [makeFile $record_text plot_record.rst]
} -body {
    table::record $path "1 Gain against input level" {aoc_mv slow_cold}
} -returnCodes error -match glob -result "*column slow_cold holds 'no figure', not a number"

test record-no-heading "a record without the heading is an error" -setup {
    set path [makeFile $record_text plot_record.rst]
} -body {
    table::record $path "3 Failed runs" {aoc_mv}
} -returnCodes error -match glob -result "*has no heading*"

cleanupTests
