# ============================================================================
#  centroid_mos.test -- the MOS mode of checks/centroid.py
# ============================================================================
#
# Layouts of MOS units are drawn at test time from
# tests/cases/centroid/mos_*.txt by the short drawer below (no GDS is
# committed), then checked with --mos. A case line is
#     unit KIND X Y SOURCE DRAIN GATE
# an instance at (X, Y) um of cell mos_KIND, each terminal labelled with
# its net on met1 ('-' for no label). Kind unit has a 2 um x 4 um
# diffusion with a poly gate across its middle, its channel centre at
# (1, 2), met1 source and drain columns and a gate pad above. Kind wide is
# the same at twice the height, channel centre (1, 4), W/L 20 against 10.
# Kind nochannel has no poly, and kind covered has poly over all its
# diffusion. Cases in one row use a unit pitch of 3 um.
package require tcltest
namespace import -force tcltest::*

proc cm_py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}

# Drawer of a case, run as 'python3 - CASE OUT.gds'
set cm_drawer {
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
diff, poly = layout.layer(65, 20), layout.layer(66, 20)
met1, label = layout.layer(68, 20), layout.layer(68, 5)
cells, pads = {}, {}
for kind, height, gate in (("unit", 4, 0.8), ("wide", 8, 0.8), ("nochannel", 4, None), ("covered", 4, -0.5)):
    cell = layout.create_cell("mos_" + kind)
    cell.shapes(diff).insert(db.DBox(0, 0, 2, height))
    if gate is not None:
        cell.shapes(poly).insert(db.DBox(gate, -0.5, 2 - gate, height + 0.5))
    boxes = [db.DBox(0, 0, 0.6, height), db.DBox(1.4, 0, 2, height),
             db.DBox(0.6, height + 0.6, 1.4, height + 1.2)]
    for b in boxes:
        cell.shapes(met1).insert(b)
    cells[kind] = cell
    pads[kind] = [b.center() for b in boxes]
top = layout.create_cell("case")
for line in open(sys.argv[1]):
    w = line.split()
    if not w or w[0].startswith("#"):
        continue
    if w[0] != "unit" or len(w) != 7 or w[1] not in cells:
        raise SystemExit("bad case line: %r" % line)
    x, y = float(w[2]), float(w[3])
    top.insert(db.DCellInstArray(cells[w[1]].cell_index(), db.DTrans(x, y)))
    for net, pad in zip(w[4:], pads[w[1]]):
        if net != "-":
            top.shapes(label).insert(db.DText(net, db.DTrans(x + pad.x, y + pad.y)))
# Cells the case leaves unplaced would be top cells too
for cell in cells.values():
    if cell.parent_cells() == 0:
        cell.delete()
layout.write(sys.argv[2])
}

# Draw a case and run the check on it; returns {exit-status last-line}
proc cm_case {name nets args} {
    global kt_root kt_out cm_drawer
    set dir [file join $kt_out centroid_mos]
    file mkdir $dir
    set gds [file join $dir $name.gds]
    exec [cm_py] - [file join $kt_root tests cases centroid $name.txt] $gds << $cm_drawer
    return [cm_run $gds --device mos_* --mos $nets {*}$args]
}

proc cm_run {gds args} {
    global kt_root
    set rc [catch {exec [cm_py] [file join $kt_root checks centroid.py] $gds {*}$args} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [lindex [split [string trim $out] \n] end]]
}

# ---- the rule --------------------------------------------------------------
test centroid_mos-1.1 {D A B C B A D passes with dummies on VDD} -body {
    cm_case mos_good DA,DB,DC --dummy VDD
} -result {0 {centroid PASS: 3 nets, offsets within 0.0000 um of the array's centre}}
test centroid_mos-1.2 {D A B D over D B A D passes in two rows} -body {
    cm_case mos_two_rows DA,DB --dummy VDD
} -result {0 {centroid PASS: 2 nets, offsets within 0.0000 um of the array's centre}}
test centroid_mos-1.3 {side by side, D A A A B D, fails: B 4.5 um right of the centre by hand} -body {
    cm_case mos_side DA,DB --dummy VDD
} -result {1 {centroid FAIL: net DB lies +4.5000 um from the array's centre along x (at most 0.0100)}}
test centroid_mos-1.4 {A in one row and B in the other fail along y, 5 um by hand} -body {
    cm_case mos_rows_apart DA,DB --dummy VDD
} -result {1 {centroid FAIL: net DA lies -5.0000 um from the array's centre along y (at most 0.0100)}}
test centroid_mos-1.5 {a unit twice as wide counts twice: A at x 10, 1.5 um right of the centre by hand} -body {
    cm_case mos_wide DA,DB --dummy VDD
} -result {1 {centroid FAIL: net DA lies +1.5000 um from the array's centre along x (at most 0.0100)}}

# ---- the limit -------------------------------------------------------------
test centroid_mos-2.1 {a unit 0.01 um off moves A 0.005 um, inside 0.01} -body {
    cm_case mos_shift_inside DA,DB --dummy VDD
} -result {0 {centroid PASS: 2 nets, offsets within 0.0050 um of the array's centre}}
test centroid_mos-2.2 {a unit 0.03 um off moves A 0.015 um, just past 0.01} -body {
    cm_case mos_shift_past DA,DB --dummy VDD
} -result {1 {centroid FAIL: net DA lies +0.0150 um from the array's centre along x (at most 0.0100)}}

# ---- the worst net ---------------------------------------------------------
test centroid_mos-3.1 {the net farther off is named, B right of A, in either listing order} -body {
    list [cm_case mos_side DA,DB --dummy VDD] [cm_case mos_side DB,DA --dummy VDD]
} -match glob -result {{1 {*net DB lies +4.5000 um*}} {1 {*net DB lies +4.5000 um*}}}
test centroid_mos-3.2 {the net farther off is named, B left of A, in either listing order} -body {
    list [cm_case mos_side_rev DA,DB --dummy VDD] [cm_case mos_side_rev DB,DA --dummy VDD]
} -match glob -result {{1 {*net DB lies -4.5000 um*}} {1 {*net DB lies -4.5000 um*}}}

# ---- shared centroids (--shared) -------------------------------------------
test centroid_mos-5.1 {two rows of five units each: one centroid 1 um below the array's centre fails by default} -body {
    cm_case mos_shared DA,DB --dummy VDD
} -result {1 {centroid FAIL: net DA lies -1.0000 um from the array's centre along y (at most 0.0100)}}
test centroid_mos-5.2 {the same passes --shared, the centroids coinciding} -body {
    cm_case mos_shared DA,DB --dummy VDD --shared
} -result {0 {centroid PASS: 2 nets, centroids within 0.0000 um of each other}}
test centroid_mos-5.3 {--shared: a unit 0.025 um off moves A 0.005 um, inside 0.01} -body {
    cm_case mos_shared_inside DA,DB --dummy VDD --shared
} -result {0 {centroid PASS: 2 nets, centroids within 0.0050 um of each other}}
test centroid_mos-5.4 {--shared: a unit 0.075 um off moves A 0.015 um, just past 0.01} -body {
    cm_case mos_shared_past DA,DB --dummy VDD --shared
} -result {1 {centroid FAIL: centroids of DA and DB lie 0.0150 um apart along x (at most 0.0100)}}
test centroid_mos-5.5 {--shared: side by side fails, A and B 6 um apart by hand} -body {
    cm_case mos_side DA,DB --dummy VDD --shared
} -result {1 {centroid FAIL: centroids of DA and DB lie 6.0000 um apart along x (at most 0.0100)}}
test centroid_mos-5.6 {--shared: rows apart fail along y, 10 um by hand} -body {
    cm_case mos_rows_apart DA,DB --dummy VDD --shared
} -result {1 {centroid FAIL: centroids of DA and DB lie 10.0000 um apart along y (at most 0.0100)}}
test centroid_mos-5.7 {--shared: the pair farthest apart is named when it is not the first, in either order} -body {
    list [cm_case mos_three DA,DB,DC --dummy VDD --shared] [cm_case mos_three DC,DB,DA --dummy VDD --shared]
} -result {{1 {centroid FAIL: centroids of DA and DC lie 6.0000 um apart along x (at most 0.0100)}} {1 {centroid FAIL: centroids of DC and DA lie 6.0000 um apart along x (at most 0.0100)}}}
test centroid_mos-5.8 {--shared without --mos fails} -body {
    cm_run [file join $kt_out centroid_mos mos_good.gds] --device mos_* --probe 1,1 --nets DA,DB --shared
} -result {1 {centroid FAIL: --shared is an option of --mos alone}}

# ---- what cannot be read fails ---------------------------------------------
test centroid_mos-4.1 {a terminal with no label fails} -body {
    cm_case mos_unlabelled DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: a unit at * has a terminal that reaches no port label}}
test centroid_mos-4.2 {a unit on no listed net fails} -body {
    cm_case mos_stray DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: a unit at * is on no listed net (its terminals reach G, S, X) and is no dummy}}
test centroid_mos-4.3 {a unit on two listed nets fails} -body {
    cm_case mos_two_nets DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: a unit at * is on the listed nets DA and DB}}
test centroid_mos-4.4 {a listed net with no unit fails} -body {
    cm_case mos_good DA,DB,DC,DE --dummy VDD
} -result {1 {centroid FAIL: net DE has no unit}}
test centroid_mos-4.5 {dummies with no --dummy net fail} -body {
    cm_case mos_good DA,DB,DC
} -match glob -result {1 {centroid FAIL: a unit at * is on no listed net (its terminals reach VDD) and is no dummy}}
test centroid_mos-4.6 {one net alone fails} -body {
    cm_case mos_good DA --dummy VDD
} -result {1 {centroid FAIL: fewer than two nets to compare}}
test centroid_mos-4.7 {a garbled --mos fails, an empty name or one twice} -body {
    list [cm_case mos_good DA,,DB --dummy VDD] [cm_case mos_good DA,DA --dummy VDD]
} -match glob -result {{1 {centroid FAIL: --mos must list distinct drain nets*}} {1 {centroid FAIL: --mos must list distinct drain nets*}}}
test centroid_mos-4.8 {a unit cell with no channel fails} -body {
    cm_case mos_no_channel DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: can't read *: the unit cell mos_nochannel has no channel (poly over diffusion)}}
test centroid_mos-4.14 {a channel with no source or drain edge fails} -body {
    cm_case mos_no_sd DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: can't read *: a channel of the unit cell mos_covered has no source or drain edge}}
test centroid_mos-4.9 {a GDS with no cell of the device pattern fails} -body {
    cm_case mos_good DA,DB,DC --dummy VDD --device nomos_*
} -result {1 {centroid FAIL: no instance of the device cell}}
test centroid_mos-4.10 {a device pattern that takes the top cell leaves no array and fails} -body {
    cm_case mos_good DA,DB,DC --dummy VDD --device *
} -match glob -result {1 {centroid FAIL: can't read *}}
test centroid_mos-4.11 {a missing GDS fails} -body {
    cm_run [file join $kt_out centroid_mos no_such.gds] --device mos_* --mos DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: no GDS at*}}
test centroid_mos-4.12 {a garbled GDS fails} -body {
    set f [open [file join $kt_out centroid_mos garbled.gds] w]; puts $f "not a layout"; close $f
    cm_run [file join $kt_out centroid_mos garbled.gds] --device mos_* --mos DA,DB --dummy VDD
} -match glob -result {1 {centroid FAIL: can't read*}}
test centroid_mos-4.13 {--mos and --strings together fail} -body {
    cm_case mos_good DA,DB,DC --dummy VDD --strings A1:A2,B1:B2
} -result {1 {centroid FAIL: --strings and --mos are two modes, give one}}
