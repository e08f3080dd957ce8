# ------------------------------------------------------------------
# tables.test   log, record and table readers of the plots
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts tables.tcl]

test table-unparsable "a table with a line that is not numbers is an error" -setup {
    set path [makeFile "time out\n0 1\n1 n/a\n2 3\n" tables_bad.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*line 3: 'n/a' is not a number"

test table-short-line "a line with a missing field is an error" -setup {
    set path [makeFile "time out\n0 1\n1\n" tables_short.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*line 3: 1 fields for 2 columns"

test table-nan "nan in a table is an error" -setup {
    set path [makeFile "time out\n0 nan\n" tables_nan.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*'nan' is not a number"

test table-no-header "a table must begin with its column names" -setup {
    set path [makeFile "0 1\n1 2\n" tables_bare.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*is no column name*"

test table-empty "a table of names alone is an error" -setup {
    set path [makeFile "time out\n\n" tables_empty.txt]
} -body {
    table::load $path
} -returnCodes error -match glob -result "*has no rows"

test check-columns "a table that holds every column asked for is counted" -setup {
    set path [makeFile "time out_i out_q\n0 1e-3 -2e-3\n1e-9 1.5e-3 -2.5e-3\n" tables_trim.txt]
} -body {
    table::check $path {time out_q}
} -match glob -result "table: */tables_trim.txt, 2 rows"

test check-missing-column "a column the plot reads and the table lacks is an error" -setup {
    set path [makeFile "time out_i\n0 1e-3\n" tables_missing.txt]
} -body {
    table::check $path {time out_q}
} -returnCodes error -match glob -result "*has no column out_q (it has time, out_i)"

test check-missing-file "a table that was never written is an error" -body {
    table::check [file join [temporaryDirectory] tables_absent.txt] {time}
} -returnCodes error -match glob -result "*no such file*"

test figures-sweep "printed figures become a table sorted on the swept setting" -setup {
    set log [makeFile "gain typical fif=4e6: conv_gain_db=18.1, gain_i_db=18.2\ngain typical fif=1e6: conv_gain_db=19.0, gain_i_db=19.1\nrow gain, met\n" tables_gain.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -result "fif conv_gain_db\n1e6 19.0\n4e6 18.1"

test figures-fixed "a setting after the swept one, the same on every line, is kept out of the table" -setup {
    set log [makeFile "gain typical fif=4e6 flo=868300000.0: conv_gain_db=17.1\ngain typical fif=2e6 flo=868300000.0: conv_gain_db=17.5\n" tables_fixed.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -result "fif conv_gain_db\n2e6 17.5\n4e6 17.1"

test figures-fixed-mixed "a setting after the swept one that changes is an error" -setup {
    set log [makeFile "gain typical fif=4e6 flo=868300000.0: conv_gain_db=17.1\ngain typical fif=2e6 flo=433920000.0: conv_gain_db=18.9\n" tables_mixed.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -returnCodes error -match glob -result "*mixes the settings 'flo=868300000.0' and 'flo=433920000.0'*"

test figures-select-band "select reads the lines of one band of a run that holds both" -setup {
    set log [makeFile "gain typical fif=2e6: conv_gain_db=18.9\ngain typical fif=2e6 flo=868300000.0: conv_gain_db=17.3\ngain typical fif=4e6 flo=868300000.0: conv_gain_db=17.1\ngain typical fif=4e6: conv_gain_db=18.8\n" tables_bands.log]
} -body {
    list [table::figures $log "gain typical" {conv_gain_db} flo=none] \
         [table::figures $log "gain typical" {conv_gain_db} flo=868300000.0]
} -result [list "fif conv_gain_db\n2e6 18.9\n4e6 18.8" "fif conv_gain_db\n2e6 17.3\n4e6 17.1"]

test figures-select-none "select that no line carries is an error" -setup {
    set log [makeFile "gain typical fif=2e6: conv_gain_db=18.9\n" tables_nosel.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db} flo=868300000.0
} -returnCodes error -match glob -result "*has no line of figures*"

test figures-select-unswept "select reads a band of a run with no swept setting" -setup {
    set log [makeFile "model typical: ron_ohm=43.0\nmodel typical flo=868300000.0: ron_ohm=58.6\n" tables_model.log]
} -body {
    list [table::figures $log "model typical" {ron_ohm} flo=none] \
         [table::figures $log "model typical" {ron_ohm} flo=868300000.0]
} -result [list "ron_ohm\n43.0" "ron_ohm\n58.6"]

test figures-select-garbled "a select that is not a setting is an error" -setup {
    set log [makeFile "model typical: ron_ohm=43.0\n" tables_garbled.log]
} -body {
    table::figures $log "model typical" {ron_ohm} flo
} -returnCodes error -match glob -result "*not a setting*"

test figures-failed-case "a case printed without its figure is an error" -setup {
    set log [makeFile "gain typical fif=1e6: conv_gain_db=19.0\ngain typical fif=2e6: failed: ngspice error\n" tables_failed.log]
} -body {
    table::figures $log "gain typical" {conv_gain_db}
} -returnCodes error -match glob -result "*has no figure conv_gain_db"

test figures-none "a log without the lines asked for is an error" -setup {
    set log [makeFile "model typical failed\n" tables_none.log]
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
    set path [makeFile $record_text tables_record.rst]
} -body {
    table::record $path "1 Gain against input level" {aoc_mv power_dbm typical}
} -result "aoc_mv power_dbm typical\n10 -36.02 18.91\n220 -9.15 17.20"

test record-no-figure "a cell without a number is an error" -setup {
    set path [makeFile $record_text tables_record.rst]
} -body {
    table::record $path "1 Gain against input level" {aoc_mv slow_cold}
} -returnCodes error -match glob -result "*column slow_cold holds 'no figure', not a number"

test record-no-heading "a record without the heading is an error" -setup {
    set path [makeFile $record_text tables_record.rst]
} -body {
    table::record $path "3 Failed runs" {aoc_mv}
} -returnCodes error -match glob -result "*has no heading*"

cleanupTests
