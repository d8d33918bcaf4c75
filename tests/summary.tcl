# Adds up the suites' results and closes with 'N passed, N failed'.
#   tclsh tests/summary.tcl OUT SUITE ... [MISSES=FILE]
# (MISSES= names another miss list than tests/misses.txt; its tests use it.)
# Exit status 1 when a suite has no result (it could not run), when a test
# fails that tests/misses.txt does not list, or when a listed miss passes
# now (the list must then lose that row). Listed misses are printed and do
# not fail the run.
set root [file dirname [file dirname [file normalize [info script]]]]
set mf [file join $root tests misses.txt]
set args {}
set given 0
foreach a $argv {
    if {[string match MISSES=* $a]} { set mf [string range $a 7 end]; set given 1 } else { lappend args $a }
}
if {$given && ![file exists $mf]} {
    puts "no miss list at $mf"
    exit 1
}
set out [lindex $args 0]
set suites [lrange $args 1 end]
set misses [dict create]
if {[file exists $mf]} {
    set f [open $mf r]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $f
}
set passed 0
set failed 0
set status 0
set failnames {}
foreach s $suites {
    set r [file join $out $s.result]
    if {![file exists $r]} {
        puts "suite $s: no result (it did not run)"
        set status 1
        continue
    }
    set f [open $r r]; set d [read $f]; close $f
    if {[catch {
        foreach k {passed failed skipped} {
            if {![string is integer -strict [dict get $d $k]]} { error "$k is not a count" }
        }
        dict get $d names
    } err]} {
        puts "suite $s: garbled result ($err)"
        set status 1
        continue
    }
    incr passed [dict get $d passed]
    incr failed [dict get $d failed]
    if {[dict get $d skipped]} {
        puts "suite $s: [dict get $d skipped] skipped, counted as failed"
        set status 1
    }
    lappend failnames {*}[dict get $d names]
}
foreach n $failnames {
    if {[dict exists $misses $n]} {
        puts "listed miss: $n ([dict get $misses $n])"
    } else {
        puts "FAILED: $n"
        set status 1
    }
}
dict for {n why} $misses {
    if {$n ni $failnames} {
        puts "listed miss $n passes now: remove it from tests/misses.txt"
        set status 1
    }
}
puts "$passed passed, $failed failed"
exit $status
