# Tests of checks/rings.py: every array lies in a closed guard ring of its
# kind. Layouts are drawn at test time from tests/cases/rings/*.txt by
# tests/cases/rings/ring_case.py (no GDS is committed), then checked.
package require tcltest
namespace import -force tcltest::*

proc rings_py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}
# Run the check on a drawn case; returns {exit-status last-line}
proc rings_case {name} {
    global kt_root kt_out
    set dir [file join $kt_out rings]
    file mkdir $dir
    set gds [file join $dir $name.gds]
    exec [rings_py] [file join $kt_root tests cases rings ring_case.py] \
        [file join $kt_root tests cases rings $name.txt] $gds
    return [rings_run $gds case]
}
proc rings_run {gds cell} {
    global kt_root
    set rc [catch {exec [rings_py] [file join $kt_root checks rings.py] $gds --cell $cell} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [lindex [split [string trim $out] \n] end]]
}

# ---- closed rings of the right kind pass ------------------------------------
test rings-1.1 {NMOS units in a closed p-tap ring pass} -body {
    rings_case ptap_nfet
} -result {0 {rings PASS: 1 ring, 1 array}}
test rings-1.2 {PMOS units in a closed n-well ring pass} -body {
    rings_case ntap_pfet
} -result {0 {rings PASS: 1 ring, 1 array}}
test rings-1.3 {nine PNP units with their own collector rings in a p-tap ring pass} -body {
    rings_case pnp_array
} -result {0 {rings PASS: 1 ring, 1 array}}
test rings-1.4 {rings and arrays in subcells pass, one array a placement} -body {
    rings_case hierarchy
} -result {0 {rings PASS: 2 rings, 2 arrays}}
test rings-1.5 {a straight tap strip is no ring and passes beside one} -body {
    rings_case strip
} -result {0 {rings PASS: 1 ring, 1 array}}
test rings-1.6 {MIM units have no ring rule and are listed} -body {
    rings_case mim_no_ring
} -result {0 {rings PASS: 1 ring, 2 arrays}}
test rings-1.7 {a tap bar across a ring makes two holes of one ring, and passes} -body {
    rings_case crossbar
} -result {0 {rings PASS: 1 ring, 1 array}}

# ---- broken rings fail ----------------------------------------------------------
test rings-2.1 {a C-shaped ring fails} -body {
    rings_case c_shaped
} -match glob -result {1 {rings FAIL: the tap figure at * has no hole, a broken ring}}
test rings-2.2 {a ring in two pieces fails} -body {
    rings_case two_pieces
} -match glob -result {1 {rings FAIL: the tap figure at * has no hole, a broken ring}}
test rings-2.3 {a ring reduced to two straight strips fails: its array lies in no ring} -body {
    rings_case two_strips
} -match glob -result {1 {rings FAIL: array 1, * lies in no closed ring}}
test rings-2.4 {the PNP array's ring with its top side left out fails} -body {
    rings_case pnp_top_deleted
} -match glob -result {1 {rings FAIL: the tap figure at * has no hole, a broken ring}}
test rings-2.5 {a ring closed in tap but not in met1 fails} -body {
    rings_case metal_open
} -match glob -result {1 {rings FAIL: the p-tap ring at * is closed in tap but not in met1}}
test rings-2.6 {a ring closed in tap but not in li1 fails} -body {
    rings_case li1_open
} -match glob -result {1 {rings FAIL: the p-tap ring at * is closed in tap but not in li1}}
test rings-2.13 {a ring with a tap bar, closed in met1 over the bar but not round its outer loop, fails} -body {
    rings_case crossbar_metal_open
} -match glob -result {1 {rings FAIL: the p-tap ring at * is closed in tap but not in met1}}
test rings-2.7 {a ring whose li1 and met1 are not joined fails} -body {
    rings_case no_mcon
} -match glob -result {1 {rings FAIL: * is not one net in tap, li1 and met1}}
test rings-2.8 {a ring that reaches no label fails} -body {
    rings_case no_label
} -match glob -result {1 {rings FAIL: * reaches no port label}}
test rings-2.9 {a ring joined to two labels fails} -body {
    rings_case two_labels
} -match glob -result {1 {rings FAIL: * joins labels GND, VSS, a short}}
test rings-2.10 {a ring with a gap in its implant fails} -body {
    rings_case implant_gap
} -match glob -result {1 {rings FAIL: * is not wholly under one implant, p+ or n+}}
test rings-2.11 {a p-tap ring over n-well fails} -body {
    rings_case ptap_in_nwell
} -match glob -result {1 {rings FAIL: * overlaps n-well}}
test rings-2.12 {an n-tap ring partly out of its n-well fails} -body {
    rings_case ntap_out_of_nwell
} -match glob -result {1 {rings FAIL: * is not wholly in n-well}}

# ---- arrays out of rule fail ------------------------------------------------------
test rings-3.1 {an array with no ring fails} -body {
    rings_case no_ring
} -match glob -result {1 {rings FAIL: array 1, 2 NMOS units * lies in no closed ring}}
test rings-3.2 {PNP units alone fail: the kit's own collector rings do not count} -body {
    rings_case pnp_no_ring
} -match glob -result {1 {rings FAIL: array 1, 9 PNP units * lies in no closed ring}}
test rings-3.3 {an array in a subcell with no ring fails} -body {
    rings_case hierarchy_no_ring
} -match glob -result {1 {rings FAIL: array 1, 2 resistor units * in case/block@0.000,0.000: * lies in no closed ring}}
test rings-3.4 {PMOS units in a p-tap ring fail} -body {
    rings_case wrong_kind_pfet
} -match glob -result {1 {rings FAIL: * it lies in ring 1, a p-tap ring, not an n-well ring}}
test rings-3.5 {NMOS units in an n-well ring fail} -body {
    rings_case wrong_kind_nfet
} -match glob -result {1 {rings FAIL: * it lies in ring 1, an n-well ring, not a p-tap ring}}
test rings-3.6 {one array's units in two rings fail} -body {
    rings_case split
} -match glob -result {1 {rings FAIL: * its units lie in 2 different rings, not one}}
test rings-3.7 {units touching the ring's hole pass} -body {
    rings_case edge_inside
} -result {0 {rings PASS: 1 ring, 1 array}}
test rings-3.8 {a unit 0.005 um into the ring fails (just past the edge)} -body {
    rings_case edge_past
} -match glob -result {1 {rings FAIL: * the unit at (-0.005, 0.000; 1.995, 2.000) lies in no closed ring}}
test rings-3.9 {the innermost ring counts, written outer first or inner first} -body {
    list [rings_case nested_outer_first] [rings_case nested_inner_first]
} -result {{0 {rings PASS: 2 rings, 1 array}} {0 {rings PASS: 2 rings, 1 array}}}
test rings-3.10 {NMOS in an n-well ring inside a p-tap ring fail on the inner one} -body {
    rings_case nested_nfet
} -match glob -result {1 {rings FAIL: * an n-well ring, not a p-tap ring}}
test rings-3.11 {a device cell of no known family fails} -body {
    rings_case unknown_family
} -match glob -result {1 {rings FAIL: device cell sky130_fd_pr__diode_pw2nd_05v5_case is of no known family}}

# ---- missing and garbled input fail ------------------------------------------
test rings-4.1 {a missing GDS fails} -body {
    rings_run [file join $kt_out rings no_such.gds] case
} -match glob -result {1 {rings FAIL: no GDS at *}}
test rings-4.2 {a GDS with no such cell fails} -body {
    rings_case ptap_nfet
    rings_run [file join $kt_out rings ptap_nfet.gds] kc_no_such_cell
} -match glob -result {1 {rings FAIL: * holds no cell kc_no_such_cell}}
test rings-4.3 {a garbled GDS fails} -body {
    set f [open [file join $kt_out rings garbled.gds] w]; puts $f "not a layout"; close $f
    rings_run [file join $kt_out rings garbled.gds] case
} -match glob -result {1 {rings FAIL: can't read *}}
test rings-4.4 {a cell with neither ring nor device fails} -body {
    rings_case empty
} -match glob -result {1 {rings FAIL: case holds neither a guard ring nor a device}}
test rings-4.5 {a device cell named as the cell to check fails} -body {
    rings_case ptap_nfet
    rings_run [file join $kt_out rings ptap_nfet.gds] sky130_fd_pr__nfet_01v8_case
} -match glob -result {1 {rings FAIL: * is a device cell, not an array}}
