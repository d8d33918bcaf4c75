# ============================================================================
#  pnp_route.test -- emitter routing of pnp_array on four arrays
# ============================================================================
#
# Draws the 3 x 3, 5 x 5, 4 x 4 (2 x 2 centre) and 1 x 3 arrays, writes
# each to a GDS under the suite's output folder and deletes the cell. On
# each GDS, 'make check-centroid CELL= CENTRE= OUTER= GDS=' must pass with
# both centroids at the middle of the cell's box, and tests/pnp_symmetry.py
# must find the box's lower left at the origin, each emitter net mirror
# symmetric about the array's centre lines on met1 to met3, and the same
# via1 and via2 cuts over every unit's pad.
package require tcltest
namespace import -force tcltest::*
package require kouri

# ---- arrays ----------------------------------------------------------------
# Cell, rows, cols, centre block, and the hand figure of the cell's box
# (um). Rows are routed, except in the 1 x 3, where every row holds the
# centre unit and columns are routed. With unit s = 6.7, pitch p = 6.44,
# two spines of 0.8 and two gaps of 0.5 on each routed end, ring 0.5, gap
# 0.6, and the ring's implant margin 0.125 on the other two sides:
#   routed ends  2 x 2 (0.8 + 0.5) + 2 (0.5 + 0.6) + (n - 1) p + s
#   other sides  2 x 0.125         + 2 (0.5 + 0.6) + (n - 1) p + s
set pr_arrays {
    pr_cc3x3  3  3  {1 1}  26.980  22.030
    pr_cc5x5  5  5  {1 1}  39.860  34.910
    pr_cc4x4  4  4  {2 2}  33.420  28.470
    pr_cc1x3  1  3  {1 1}  22.030  14.100
}
set pr_device sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pr_dir    [file join $kt_out pnp_route]
file delete -force $pr_dir
file mkdir $pr_dir
set pr_before [cellname list self]

proc pr_py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}

# Draw one array, run 'extra' in it, write its GDS and delete the cell
proc pr_draw {cell rows cols centre {extra {}}} {
    global pr_dir pr_before
    kouri::pnp_array $cell -rows $rows -cols $cols -centre $centre \
        -nets {E1 E2} -centre_net E1 -tie VSS -ring_width 0.5 -ring_gap 0.6
    load $cell
    uplevel #0 $extra
    select top cell
    gds write [file join $pr_dir $cell.gds]
    select clear
    load $pr_before
    cellname delete $cell
    return [file join $pr_dir $cell.gds]
}

# Run a command; returns {exit-status output-lines}
proc pr_run {args} {
    set rc [catch {exec env -u MAKEFLAGS -u MAKELEVEL {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [split [string trim $out] \n]]
}

proc pr_centroid {gds centre outer} {
    global kt_root
    pr_run make -s -C $kt_root check-centroid CELL=[file rootname [file tail $gds]] \
        CENTRE=$centre OUTER=$outer GDS=$gds
}

proc pr_symmetry {gds} {
    global kt_root pr_device
    pr_run [pr_py] [file join $kt_root tests pnp_symmetry.py] $gds \
        --device $pr_device --pad 1.825,1.825,4.875,4.875 --nets E1,E2
}

set pr_gds [dict create]
foreach {cell rows cols centre w h} $pr_arrays {
    dict set pr_gds $cell [pr_draw $cell $rows $cols $centre]
}

# ---- centroid --------------------------------------------------------------
foreach {cell rows cols centre w h} $pr_arrays {
    lassign $centre cr cc
    set inner [expr {$cr * $cc}]
    set middle [format "(%.4f, %.4f)" [expr {$w / 2.0}] [expr {$h / 2.0}]]
    test pnp-route-1.$cell "$cell: make check-centroid passes, both centroids at the box's middle $middle" -body {
        lassign [pr_centroid [dict get $pr_gds $cell] E1 E2] status lines
        list $status {*}$lines
    } -result [list 0 "net E1: $inner units, centroid $middle" \
        "net E2: [expr {$rows * $cols - $inner}] units, centroid $middle" \
        "centroid PASS: 2 nets, centroids within 0.0000 um"]
}
test pnp-route-1.9 {make check-centroid with the outer net misnamed fails on the unlisted net} -body {
    lassign [pr_centroid [dict get $pr_gds pr_cc3x3] E1 E3] status lines
    list $status [lindex $lines 0]
} -match glob -result {2 {centroid FAIL: a unit at * is on net E2, which is not listed}}
test pnp-route-1.10 {make check-centroid on a cell that was never built fails} -body {
    lassign [pr_run make -s -C $kt_root check-centroid CELL=pr_nokit_array] status lines
    list $status [lindex $lines 0]
} -result {2 {centroid FAIL: no GDS at build/gds/pr_nokit_array.gds}}

# ---- symmetry --------------------------------------------------------------
foreach {cell rows cols centre w h} $pr_arrays {
    test pnp-route-2.$cell "$cell: box from the origin to ($w, $h), both nets symmetric, one via stack" -body {
        lassign [pr_symmetry [dict get $pr_gds $cell]] status lines
        list $status [lindex $lines 0] [lindex $lines end-1] [lindex $lines end]
    } -result [list 0 "bbox 0.000 0.000 $w $h" "vias [expr {$rows * $cols}] units" "symmetry PASS: E1, E2"]
}
test pnp-route-2.9 {the outer net stays on met1 and met2, the centre net reaches met3} -body {
    lassign [pr_symmetry [dict get $pr_gds pr_cc3x3]] status lines
    lmap l $lines {
        if {![regexp {^net (E\d) (via2|met3): ([0-9.]+) } $l -> net layer area]} continue
        list $net $layer [expr {$area > 0}]
    }
} -result {{E1 via2 1} {E1 met3 1} {E2 via2 0} {E2 met3 0}}

# ---- planted faults --------------------------------------------------------
# Each draws a 3 x 3 and adds one shape to the drawn copy before writing it.
test pnp-route-3.1 {a met2 stub on one spine of the outer net fails its symmetry} -body {
    set gds [pr_draw pr_stub 3 3 {1 1} {kouri::rect m2 24.0 20.0 24.88 20.5}]
    lassign [pr_symmetry $gds] status lines
    list $status [lindex $lines end]
} -result {1 {symmetry FAIL: net E2 on met2 is not symmetric (0.4400, 0.4400 um^2 off)}}
test pnp-route-3.2 {a second via1 over one unit's pad fails the one via stack} -body {
    set gds [pr_draw pr_via 3 3 {1 1} {kouri::via_stack m1 m2 5.55 3.075 5.95 3.475}]
    lassign [pr_symmetry $gds] status lines
    list $status [lindex $lines end]
} -match glob -result {1 {symmetry FAIL: the via1 cuts over the unit at * differ from the first unit's}}
test pnp-route-3.3 {a missing GDS fails} -body {
    lassign [pr_symmetry [file join $pr_dir no_such.gds]] status lines
    list $status [lindex $lines end]
} -match glob -result {1 {symmetry FAIL: no GDS at *no_such.gds}}
test pnp-route-3.4 {a garbled GDS fails} -body {
    set f [open [file join $pr_dir garbled.gds] w]; puts $f "not a layout"; close $f
    lassign [pr_symmetry [file join $pr_dir garbled.gds]] status lines
    list $status [lindex $lines end]
} -match glob -result {1 {symmetry FAIL: can't read *}}

# ---- state -----------------------------------------------------------------
test pnp-route-4.1 {no array cell is left and the cell loaded before is loaded again} -body {
    list [lmap c {pr_cc3x3 pr_cc5x5 pr_cc4x4 pr_cc1x3 pr_stub pr_via} {
        if {[cellname list exists $c] eq "0"} continue
        set c
    }] [expr {[cellname list self] eq $pr_before}]
} -result {{} 1}
