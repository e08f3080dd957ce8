# ------------------------------------------------------------------
# logic.test   figures of the logic command bench
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root benches logic.tcl]

set work [file join $root build logic script_test]
file mkdir $work
set ::env(SIGNOFF_DIR) $work

# a bench that prints what it is given, then ends
proc printing {name lines} {
    set body ""
    foreach line $lines {
        append body "        \$display(\"$line\");\n"
    }
    makeFile "module $name;\n    initial begin\n$body        \$finish;\n    end\nendmodule" $name.sv $::work
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
test logic-figure "a count is read from its line" -body {
    logic::figure "logic bench: 6306 checks, 12 failed\nfailures = 12\n" failures
} -result 12

test logic-figure-missing "a figure that was not printed fails" -body {
    logic::figure "logic bench: 6306 checks, 0 failed\n" failures
} -returnCodes error -match glob -result "*failures was not printed*"

test logic-figure-garbled "a figure that is not a count fails" -body {
    logic::figure "failures = 3x\n" failures
} -returnCodes error -match glob -result "*is not a count*"

test logic-figure-empty "a figure with no value fails" -body {
    logic::figure "failures =\n" failures
} -returnCodes error -match glob -result "*is not a count*"

test logic-figure-negative "a negative count fails" -body {
    logic::figure "failures = -1\n" failures
} -returnCodes error -match glob -result "*is not a count*"

test logic-figure-twice "a figure printed twice fails, whatever the order" -body {
    list [catch {logic::figure "failures = 0\nfailures = 4\n" failures} first] \
         [catch {logic::figure "failures = 4\nfailures = 0\n" failures} second] $first
} -result {1 1 {logic: failures was printed 2 times}}

test logic-failed "failed checks are read from the result line" -body {
    logic::failed "reset_unknowns = 26\n3 passed, 14 failed, 0 known misses\n"
} -result 14

test logic-failed-missing "a test that ends without its result line fails" -body {
    logic::failed "reset_unknowns = 0\n"
} -returnCodes error -match glob -result "*printed 0 result lines*"

# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------
test logic-icarus "a bench's output comes back and its log is kept" -setup {
    set source [printing two {{failures = 2}}]
} -body {
    set output [logic::icarus two $work [list $source]]
    list [logic::figure $output failures] [file exists [file join $work two.log]]
} -result {2 1}

test logic-icarus-compile "a bench that does not compile fails" -setup {
    set source [makeFile "module broken;\n    initial begin\nendmodule" broken.sv $work]
} -body {
    logic::icarus broken $work [list $source]
} -returnCodes error -match glob -result "*broken does not compile*"

test logic-icarus-fatal "a bench that stops on a fatal error fails" -setup {
    set source [makeFile "module stops;\n    initial \$fatal(1, \"stop\");\nendmodule" stops.sv $work]
} -body {
    logic::icarus stops $work [list $source]
} -returnCodes error -match glob -result "*stops exited with 1*"

test logic-icarus-missing "a missing source fails" -body {
    logic::icarus absent $work [list [file join $work absent.sv]]
} -returnCodes error -match glob -result "*absent does not compile*"

# ------------------------------------------------------------------
# Reset test on the sequencer
# ------------------------------------------------------------------
test logic-reset "the reset test leaves no unknown output on the sequencer" -body {
    set output [logic::icarus reset_test $work $logic::reset tests/rtl]
    list [logic::figure $output reset_unknowns] [logic::failed $output]
} -result {0 0}

# dac_en left out of the reset stays unknown for 13 samples in each of
# the test's two sequencers
test logic-reset-planted "an output left out of the reset is counted" -setup {
    set text [viewFile rtl/sequencer.sv $root]
    set planted [makeFile [string map [list "            dac_en  <= 1'b0;\n" ""] $text] planted.sv $work]
} -body {
    set output [logic::icarus planted $work [list $planted tests/rtl/ideal_channel.sv tests/rtl/reset_test.sv] tests/rtl]
    list [logic::figure $output reset_unknowns] [expr {[logic::failed $output] > 0}]
} -result {26 1}

# ------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------
test logic-main "failures add the failed checks of both benches" -setup {
    set saved [list $logic::bench $logic::reset]
    set logic::bench [list [printing bench {{FAIL case 3, I code: 101011} {failures = 2}}]]
    set logic::reset [list [printing reset {{reset_unknowns = 1} {5 passed, 3 failed, 0 known misses}}]]
} -body {
    logic::main {}
} -cleanup {
    lassign $saved logic::bench logic::reset
} -match glob -output "logic_bench: FAIL case 3, I code: 101011\n*failures = 5\nreset_unknowns = 1\n"

test logic-main-missing "a bench that ends without its figure fails the command" -setup {
    set saved [list $logic::bench $logic::reset]
    set logic::bench [list [printing quiet {{logic bench stopped by its watchdog}}]]
} -body {
    logic::main {}
} -cleanup {
    lassign $saved logic::bench logic::reset
} -returnCodes error -match glob -result "*failures was not printed*"

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
