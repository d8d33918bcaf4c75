# Tests of checks/centroid.py: the centroids of an array's nets coincide.
# Layouts are drawn at test time from tests/cases/centroid/*.txt by
# tests/centroid_case.py (no GDS is committed), then checked.
package require tcltest
namespace import -force tcltest::*

proc py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}
# Run the check on a drawn case; returns {exit-status last-line}.
proc centroid_case {name nets {extra {}}} {
    global kt_root kt_out
    set dir [file join $kt_out centroid]
    file mkdir $dir
    set gds [file join $dir $name.gds]
    exec [py] [file join $kt_root tests centroid_case.py] \
        [file join $kt_root tests cases centroid $name.txt] $gds
    return [centroid_run $gds $nets --device unit --probe 1,1 {*}$extra]
}
proc centroid_run {gds nets args} {
    global kt_root
    set rc [catch {exec [py] [file join $kt_root checks centroid.py] $gds --nets $nets {*}$args} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [lindex [split [string trim $out] \n] end]]
}

test centroid-1.1 {a 3 x 3 array with A in the centre passes} -body {
    centroid_case cc3x3_good A,B
} -match glob -result {0 {centroid PASS*}}
test centroid-1.2 {the centre swapped with a corner fails, counts kept: 9/8 x 6.44 x sqrt 2 = 10.246 um by hand} -body {
    centroid_case cc3x3_swapped A,B
} -match glob -result {1 {centroid FAIL: centroids of A and B lie 10.2460 um apart*}}
test centroid-2.1 {centroids 0.005 um apart pass a 0.01 um tolerance} -body {
    centroid_case shift_inside A,B
} -match glob -result {0 {centroid PASS*}}
test centroid-2.2 {centroids 0.015 um apart fail it (just past the limit)} -body {
    centroid_case shift_past A,B
} -match glob -result {1 {*lie 0.0150 um apart*}}
test centroid-3.1 {A left of B fails with the distance} -body {
    centroid_case order_ab A,B
} -match glob -result {1 {*lie 1.0000 um apart*}}
test centroid-3.2 {B left of A fails with the same distance} -body {
    centroid_case order_ba A,B
} -match glob -result {1 {*lie 1.0000 um apart*}}
test centroid-3.3 {the worst pair is found when it is not the first, in either net order} -body {
    list [centroid_case three_nets A,B,C] [centroid_case three_nets C,B,A]
} -match glob -result {{1 {*of A and C lie 4.1231 um*}} {1 {*of C and A lie 4.1231 um*}}}
test centroid-4.1 {a unit whose terminal reaches no label fails} -body {
    centroid_case unlabelled A,B
} -match glob -result {1 {*reaches no port label*}}
test centroid-4.2 {a unit on a net not listed fails} -body {
    centroid_case stray_net A,B
} -match glob -result {1 {*net X, which is not listed*}}
test centroid-4.3 {a listed net with no unit fails} -body {
    centroid_case one_net A,B
} -match glob -result {1 {*net B has no unit*}}
test centroid-4.4 {a layout with no unit fails} -body {
    centroid_case no_units A,B
} -match glob -result {1 {*no instance of the device cell*}}
test centroid-4.5 {one net alone fails} -body {
    centroid_case cc3x3_good A
} -match glob -result {1 {*fewer than two nets*}}
test centroid-5.1 {a missing GDS fails} -body {
    centroid_run [file join $kt_out centroid no_such.gds] A,B --device unit --probe 1,1
} -match glob -result {1 {*no GDS at*}}
test centroid-5.2 {a garbled GDS fails} -body {
    set f [open [file join $kt_out centroid garbled.gds] w]; puts $f "not a layout"; close $f
    centroid_run [file join $kt_out centroid garbled.gds] A,B --device unit --probe 1,1
} -match glob -result {1 {*can't read*}}
test centroid-5.3 {a garbled probe point fails} -body {
    centroid_case cc3x3_good A,B {--probe 1}
} -match glob -result {1 {*--probe must be x,y*}}
