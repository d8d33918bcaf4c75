# Runs one suite of tcltest files, tests/SUITE/*.test, in this interpreter
# (tclsh for suite tcl, Magic for suite magic), and writes
# OUT/SUITE.result: passed, failed and the names of the failed tests.
#   tclsh tests/runner.tcl SUITE OUT
#   KOURI_SUITE=magic KOURI_OUT=OUT magic -dnull -noconsole -rcfile RC tests/runner.tcl
# A test that is skipped counts as failed: nothing here may be skipped.
package require tcltest

set kt_root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(KOURI_SUITE)]} {
    set kt_suite $env(KOURI_SUITE)
    set kt_out $env(KOURI_OUT)
} else {
    lassign $argv kt_suite kt_out
}
set kt_log [file join $kt_out $kt_suite.out]
file mkdir $kt_out
file delete -force [file join $kt_out $kt_suite.out] [file join $kt_out $kt_suite.result]

set kt_status 0
if {[catch {
    lappend auto_path $kt_root
    tcltest::configure -outfile $kt_log -errfile $kt_log -verbose {body error}
    set kt_files [lsort [glob -nocomplain [file join $kt_root tests $kt_suite *.test]]]
    if {![llength $kt_files]} {
        error "no test files in tests/$kt_suite"
    }
    foreach kt_f $kt_files {
        source $kt_f
    }
    set kt_passed $tcltest::numTests(Passed)
    set kt_failed $tcltest::numTests(Failed)
    set kt_skipped $tcltest::numTests(Skipped)
    close $tcltest::outputChannel
    set f [open $kt_log r]
    set kt_text [read $f]
    close $f
    # A file that calls cleanupTests prints its totals and resets the counts
    if {[regexp -line {^\S+:\s+Total\s} $kt_text]} {
        error "a test file of tests/$kt_suite calls cleanupTests, which resets the counts of the suite"
    }
    set kt_names [lsort -unique [regexp -all -inline -line {^==== \S+ FAILED} $kt_text]]
    set kt_names [lmap n $kt_names {lindex $n 1}]
    set f [open [file join $kt_out $kt_suite.result] w]
    puts $f [list passed $kt_passed failed [expr {$kt_failed + $kt_skipped}] names $kt_names skipped $kt_skipped]
    close $f
    puts stderr "suite $kt_suite: $kt_passed passed, [expr {$kt_failed + $kt_skipped}] failed"
} err]} {
    puts stderr "suite $kt_suite could not run: $::errorInfo"
    set kt_status 1
}
exit $kt_status
