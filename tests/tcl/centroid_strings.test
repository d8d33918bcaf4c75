# ============================================================================
#  centroid_strings.test -- the interdigitation rule of checks/centroid.py
# ============================================================================
#
# Layouts of resistor strings are drawn at test time from
# tests/cases/centroid/strings_*.txt by tests/tcl/string_case.py (no GDS
# is committed), then checked with --strings. The unit pitch is 3 um.
package require tcltest
namespace import -force tcltest::*

proc cs_py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}

# Draw a case and run the check on it; returns {exit-status last-line}
proc cs_case {name strings args} {
    global kt_root kt_out
    set dir [file join $kt_out centroid_strings]
    file mkdir $dir
    set gds [file join $dir $name.gds]
    exec [cs_py] [file join $kt_root tests tcl string_case.py] \
        [file join $kt_root tests cases centroid $name.txt] $gds
    return [cs_run $gds --device res_unit --strings $strings {*}$args]
}

proc cs_run {gds args} {
    global kt_root
    set rc [catch {exec [cs_py] [file join $kt_root checks centroid.py] $gds {*}$args} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [lindex [split [string trim $out] \n] end]]
}

# ---- the rule --------------------------------------------------------------
test strings-1.1 {B A B B A B between dummies passes, straps in li1 and met2 traced} -body {
    cs_case strings_good A1:A2,B1:B2 --dummy VSS
} -result {0 {centroid PASS: 2 strings, offsets within 0.0000 pitches}}
test strings-1.2 {A A B B B B fails: A lies 2 pitches left of the centre by hand} -body {
    cs_case strings_side A1:A2,B1:B2 --dummy VSS
} -result {1 {centroid FAIL: string A1:A2 lies -2.0000 pitches from the centre along x (at most 0.0100)}}
test strings-1.3 {rows offset by half a row pitch fail along y} -body {
    cs_case strings_two_rows A1:A2,B1:B2 --dummy VSS
} -result {1 {centroid FAIL: string A1:A2 lies -0.5000 pitches from the centre along y (at most 0.0100)}}

# ---- the limit -------------------------------------------------------------
test strings-2.1 {a unit 0.03 um off moves A 0.005 pitches, inside 0.01} -body {
    cs_case strings_shift_inside A1:A2,B1:B2 --dummy VSS
} -result {0 {centroid PASS: 2 strings, offsets within 0.0050 pitches}}
test strings-2.2 {a unit 0.09 um off moves A 0.015 pitches, just past 0.01} -body {
    cs_case strings_shift_past A1:A2,B1:B2 --dummy VSS
} -result {1 {centroid FAIL: string A1:A2 lies +0.0150 pitches from the centre along x (at most 0.0100)}}

# ---- the worst string ------------------------------------------------------
test strings-3.1 {the string farther off is named, A left of B, in either listing order} -body {
    list [cs_case strings_side A1:A2,B1:B2 --dummy VSS] [cs_case strings_side B1:B2,A1:A2 --dummy VSS]
} -match glob -result {{1 {*string A1:A2 lies -2.0000*}} {1 {*string A1:A2 lies -2.0000*}}}
test strings-3.2 {the string farther off is named, A right of B, in either listing order} -body {
    list [cs_case strings_side_rev A1:A2,B1:B2 --dummy VSS] [cs_case strings_side_rev B1:B2,A1:A2 --dummy VSS]
} -match glob -result {{1 {*string A1:A2 lies +2.0000*}} {1 {*string A1:A2 lies +2.0000*}}}

# ---- report ----------------------------------------------------------------
test strings-4.1 {--report prints the offsets without judging them} -body {
    cs_case strings_side A1:A2,B1:B2 --dummy VSS --report
} -result {0 {centroid REPORT: 2 strings, offsets up to 2.0000 pitches}}
test strings-4.2 {--report still fails on an open string} -body {
    cs_case strings_open A1:A2,B1:B2 --dummy VSS --report
} -match glob -result {1 {centroid FAIL: *reaches no label and no other unit}}

# ---- what cannot be read fails ---------------------------------------------
test strings-5.1 {a strap left out leaves two ends open} -body {
    cs_case strings_open A1:A2,B1:B2 --dummy VSS
} -match glob -result {1 {centroid FAIL: a unit at * ends on a net that reaches no label and no other unit}}
test strings-5.2 {a string whose ends are not listed fails} -body {
    cs_case strings_stray A1:A2,B1:B2 --dummy VSS
} -match glob -result {1 {centroid FAIL: a string from B1 to C2 at * is not listed}}
test strings-5.3 {a listed string with no unit fails} -body {
    cs_case strings_good A1:A2,B1:B2,C1:C2 --dummy VSS
} -result {1 {centroid FAIL: string C1:C2 has no unit}}
test strings-5.4 {three unit ends on one unlabelled net fail as a branch} -body {
    cs_case strings_branch X1:X2,X2:X3
} -match glob -result {1 {centroid FAIL: 3 unit ends meet at one unlabelled net*}}
test strings-5.5 {a unit with both ends on one listed net fails} -body {
    cs_case strings_shorted A1:A2,B1:B2
} -match glob -result {1 {centroid FAIL: a string at * has both ends on A1, shorted}}
test strings-5.6 {two strings between the same nets fail} -body {
    cs_case strings_twice A1:A2,B1:B2
} -result {1 {centroid FAIL: string A1:A2 is found twice}}
test strings-5.7 {dummies with no --dummy net fail as shorted units} -body {
    cs_case strings_good A1:A2,B1:B2
} -match glob -result {1 {centroid FAIL: a string at * has both ends on VSS, shorted}}
test strings-5.8 {a garbled --strings fails} -body {
    cs_case strings_good A1A2,B1:B2 --dummy VSS
} -match glob -result {1 {centroid FAIL: --strings must list FROM:TO pairs*}}
test strings-5.9 {a missing GDS fails} -body {
    cs_run [file join $kt_out centroid_strings no_such.gds] --device res_unit --strings A1:A2,B1:B2
} -match glob -result {1 {centroid FAIL: no GDS at*}}
test strings-5.10 {a device name that takes the top cell leaves no array and fails} -body {
    cs_case strings_good A1:A2,B1:B2 --dummy VSS --device case
} -match glob -result {1 {centroid FAIL: can't read*}}
test strings-5.11 {without --strings, --probe and --nets are needed} -body {
    cs_run [file join $kt_out centroid_strings strings_good.gds] --device res_unit
} -result {1 {centroid FAIL: --probe and --nets are needed without --strings}}
