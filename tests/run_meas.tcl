# ------------------------------------------------------------------
# run_meas.tcl   runs every measurement test suite
# ------------------------------------------------------------------
# Each suite runs in its own interpreter, so one that crashes or exits
# early is counted as failed.
set folder [file join [file dirname [info script]] meas]
set suites [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $suites] == 0} {
    puts stderr "run_meas: no test suites in $folder"
    exit 1
}

set failed {}
foreach suite $suites {
    if {[catch {exec [info nameofexecutable] $suite >@ stdout 2>@ stderr} message]} {
        lappend failed [file tail $suite]
    }
}

if {[llength $failed]} {
    puts stderr "run_meas: failed suites: [join $failed {, }]"
    exit 1
}
puts "run_meas: [llength $suites] suites passed"
