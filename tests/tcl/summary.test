# Tests of tests/summary.tcl, which adds up the suites and decides the
# unit-test run: results are written here to a scratch folder.
package require tcltest
namespace import -force tcltest::*

proc summary_run {name results {misses ""}} {
    global kt_root kt_out
    set dir [file join $kt_out summary $name]
    file delete -force $dir
    file mkdir $dir
    set suites {}
    dict for {suite body} $results {
        lappend suites $suite
        if {$body eq "none"} continue
        set f [open [file join $dir $suite.result] w]; puts $f $body; close $f
    }
    set env_m [file join $dir misses.txt]
    set f [open $env_m w]; puts $f $misses; close $f
    set rc [catch {exec tclsh [file join $kt_root tests summary.tcl] $dir {*}$suites MISSES=$env_m} out]
    regsub {\n?child process exited abnormally$} $out "" out
    return [list $rc [lindex [split [string trim $out] \n] end] $out]
}

test summary-1.1 {two clean suites add up and pass} -body {
    lrange [summary_run clean {a {passed 3 failed 0 names {} skipped 0} b {passed 2 failed 0 names {} skipped 0}}] 0 1
} -result {0 {5 passed, 0 failed}}
test summary-1.2 {an unlisted failure fails the run, in either suite} -body {
    list [lrange [summary_run fa {a {passed 3 failed 1 names x-1 skipped 0} b {passed 2 failed 0 names {} skipped 0}}] 0 1] \
         [lrange [summary_run fb {a {passed 3 failed 0 names {} skipped 0} b {passed 2 failed 1 names x-1 skipped 0}}] 0 1]
} -result {{1 {5 passed, 1 failed}} {1 {5 passed, 1 failed}}}
test summary-1.3 {a listed miss is printed and does not fail the run} -body {
    set r [summary_run miss {a {passed 3 failed 1 names x-1 skipped 0}} "x-1 known to fail here"]
    list [lindex $r 0] [lindex $r 1] [string match "*listed miss: x-1*" [lindex $r 2]]
} -result {0 {3 passed, 1 failed} 1}
test summary-1.4 {a listed miss that passes now fails the run} -body {
    lindex [summary_run stale {a {passed 3 failed 0 names {} skipped 0}} "x-1 known to fail here"] 0
} -result 1
test summary-2.1 {a suite with no result (it did not run) fails the run} -body {
    lindex [summary_run missing {a {passed 3 failed 0 names {} skipped 0} b none}] 0
} -result 1
test summary-2.2 {a skipped test fails the run} -body {
    lindex [summary_run skipped {a {passed 3 failed 0 names {} skipped 1}}] 0
} -result 1
test summary-2.3 {a garbled result fails the run} -body {
    lindex [summary_run garbled {a {passed three}}] 0
} -result 1
test summary-2.4 {a miss list that is named but missing fails the run} -body {
    global kt_root kt_out
    set dir [file join $kt_out summary nolist]
    file delete -force $dir; file mkdir $dir
    set f [open [file join $dir a.result] w]; puts $f {passed 1 failed 0 names {} skipped 0}; close $f
    catch {exec tclsh [file join $kt_root tests summary.tcl] $dir a MISSES=[file join $dir none.txt]} out
    string match "*no miss list*" $out
} -result 1
