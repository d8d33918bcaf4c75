# kouri::pnp_array: rows x cols units of a kit PNP from Magic's device
# generator, the centre block of units on one emitter net and every other
# unit on a second, all bases and collectors at the tie net, inside a
# closed p-tap guard ring drawn outside the unit cells.
#
#   kouri::pnp_array CELL ?-rows 3? ?-cols 3? ?-centre {1 1}?
#       ?-nets {E1 E2}? ?-centre_net E1? ?-tie VSS?
#       ?-ring_width 0.5? ?-ring_gap 0.6?
#       ?-device sky130_fd_pr__pnp_05v5_W3p40L3p40?
#
# -centre {r c} is the size of the centre block (rows x cols of units); it
# must leave the same number of units on each side. -nets names the two
# emitter nets; -centre_net says which of them the centre block takes.
#
# Emitters are routed in each row on two tracks over the units' emitter
# pads: the outer net on met2 (via1 at its units), the centre net on met3
# (via1 and via2 through a met2 island at its units). The met2 tracks end
# on a met2 spine left of the ring, the met3 tracks on a met3 spine right
# of it; the spines carry the port labels. Each unit's base ring is joined
# to its collector ring in li1 on all four sides, and the array's outer
# collector rings to the guard ring in li1.

namespace eval kouri {
    # Fixed kit devices: the generator's name and, in um relative to the
    # unit's lower left, its size, array pitch (collector rings overlap so
    # that their taps merge), emitter pad (met1), and the li1 bands of the
    # base and collector rings (distance from the unit's edge).
    variable pnpdev {
        sky130_fd_pr__pnp_05v5_W3p40L3p40 {
            size 6.7 pitch 6.44 pad {1.825 1.825 4.875 4.875}
            base {0.945 1.305} coll {0.13 0.625}
        }
    }
    # Spine width and spine-to-ring spacing, um.
    variable spine_w 0.8
    variable spine_gap 0.5
}

proc kouri::pnp_args {arglist} {
    variable pnpdev
    set o [kouri::options pnp_array {
        rows 3 cols 3 centre {} nets {E1 E2} centre_net {} tie VSS
        ring_width 0.5 ring_gap 0.6
        device sky130_fd_pr__pnp_05v5_W3p40L3p40
    } $arglist]
    dict with o {}
    kouri::count rows $rows
    kouri::count cols $cols
    if {![dict exists $pnpdev $device]} {
        error "kouri::pnp_array: unknown device '$device' (known: [join [dict keys $pnpdev] {, }])"
    }
    if {$centre eq ""} {
        set centre [list [expr {$rows % 2 ? 1 : 2}] [expr {$cols % 2 ? 1 : 2}]]
    }
    if {[llength $centre] != 2} {
        error "kouri::pnp_array: -centre must be {rows cols} of the centre block, got '$centre'"
    }
    lassign $centre cr cc
    kouri::count "centre rows" $cr
    kouri::count "centre cols" $cc
    if {$cr > $rows || $cc > $cols || ($rows - $cr) % 2 || ($cols - $cc) % 2} {
        error "kouri::pnp_array: a $cr x $cc centre does not fit a $rows x $cols array with equal units on each side"
    }
    if {$cr * $cc == $rows * $cols} {
        error "kouri::pnp_array: a $cr x $cc centre leaves no unit for the second net"
    }
    if {[llength $nets] != 2} {
        error "kouri::pnp_array: -nets must name two emitter nets, got '$nets'"
    }
    foreach n $nets { kouri::name "emitter net" $n }
    kouri::name "tie net" $tie
    if {[lindex $nets 0] eq [lindex $nets 1] || $tie in $nets} {
        error "kouri::pnp_array: the emitter nets and the tie net must differ, got '$nets' and '$tie'"
    }
    if {$centre_net eq ""} {
        set centre_net [lindex $nets 0]
    }
    if {$centre_net ni $nets} {
        error "kouri::pnp_array: unknown net '$centre_net' for -centre_net (the emitter nets are [join $nets {, }])"
    }
    kouri::dim "ring width" $ring_width [dict get $kouri::ringmin ptap]
    # The ring's p+ implant reaches 0.125 um inside it and the units' implant
    # reaches their edge; psdm.1 wants 0.38 um between them.
    kouri::dim "ring gap" $ring_gap 0.505
    dict set o centre [list $cr $cc]
    dict set o centre_net $centre_net
    dict set o outer_net [lindex [lsearch -all -inline -not -exact $nets $centre_net] 0]
    return $o
}

# Net of unit (r, c): the centre net inside the centre block, else the
# outer net.
proc kouri::pnp_net {o r c} {
    lassign [dict get $o centre] cr cc
    set r0 [expr {([dict get $o rows] - $cr) / 2}]
    set c0 [expr {([dict get $o cols] - $cc) / 2}]
    if {$r >= $r0 && $r < $r0 + $cr && $c >= $c0 && $c < $c0 + $cc} {
        return [dict get $o centre_net]
    }
    return [dict get $o outer_net]
}

proc kouri::pnp_array {cell args} {
    variable pnpdev
    variable spine_w
    variable spine_gap
    kouri::name cell $cell
    set o [kouri::pnp_args $args]
    set dev [dict get $pnpdev [dict get $o device]]
    kouri::new_cell $cell {
        kouri::pnp_draw $o $dev
    }
}

proc kouri::pnp_draw {o dev} {
    variable spine_w
    variable spine_gap
    dict with o {}
    set size  [dict get $dev size]
    set p     [dict get $dev pitch]
    lassign [dict get $dev pad] px1 py1 px2 py2
    lassign [dict get $dev base] bi bo
    lassign [dict get $dev coll] ci co
    set rw $ring_width
    set g  $ring_gap
    # Array of units: lower left at (ax, ay).
    set ax [expr {$spine_w + $spine_gap + $rw + $g}]
    set ay [expr {$rw + $g}]
    set aw [expr {($cols - 1) * $p + $size}]
    set ah [expr {($rows - 1) * $p + $size}]
    set inner [list [expr {$ax - $g}] [expr {$ay - $g}] [expr {$ax + $aw + $g}] [expr {$ay + $ah + $g}]]
    lassign $inner ix1 iy1 ix2 iy2
    set W [expr {$ix2 + $rw + $spine_gap + $spine_w}]

    # Units.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set ux [kouri::snap [expr {$ax + $c * $p}]]
            set uy [kouri::snap [expr {$ay + $r * $p}]]
            box values ${ux}um ${uy}um ${ux}um ${uy}um
            magic::gencell sky130::$device Q_${r}_${c}
        }
    }

    set terms [dict create]
    # Guard ring.
    set ring [kouri::ring_draw ptap $inner $rw $tie 1]
    dict set terms $tie [dict get $ring $tie]

    # Base to collector in li1 on the four sides of each unit, and the outer
    # collector rings to the guard ring.
    set mid1 [expr {$size / 2.0 - 0.25}]
    set mid2 [expr {$size / 2.0 + 0.25}]
    set b1 [expr {($ci + $co) / 2.0}]
    set b2 [expr {($bi + $bo) / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set ux [expr {$ax + $c * $p}]
            set uy [expr {$ay + $r * $p}]
            kouri::rect li [kouri::snap [expr {$ux + $b1}]] [kouri::snap [expr {$uy + $mid1}]] \
                [kouri::snap [expr {$ux + $b2}]] [kouri::snap [expr {$uy + $mid2}]]
            kouri::rect li [kouri::snap [expr {$ux + $size - $b2}]] [kouri::snap [expr {$uy + $mid1}]] \
                [kouri::snap [expr {$ux + $size - $b1}]] [kouri::snap [expr {$uy + $mid2}]]
            kouri::rect li [kouri::snap [expr {$ux + $mid1}]] [kouri::snap [expr {$uy + $b1}]] \
                [kouri::snap [expr {$ux + $mid2}]] [kouri::snap [expr {$uy + $b2}]]
            kouri::rect li [kouri::snap [expr {$ux + $mid1}]] [kouri::snap [expr {$uy + $size - $b2}]] \
                [kouri::snap [expr {$ux + $mid2}]] [kouri::snap [expr {$uy + $size - $b1}]]
            set rx1 [kouri::snap [expr {$ux + $mid1}]]
            set rx2 [kouri::snap [expr {$ux + $mid2}]]
            set ry1 [kouri::snap [expr {$uy + $mid1}]]
            set ry2 [kouri::snap [expr {$uy + $mid2}]]
            if {$c == 0} {
                kouri::rect li [kouri::snap [expr {$ix1 - $rw / 2.0}]] $ry1 [kouri::snap [expr {$ux + $b1}]] $ry2
            }
            if {$c == $cols - 1} {
                kouri::rect li [kouri::snap [expr {$ux + $size - $b1}]] $ry1 [kouri::snap [expr {$ix2 + $rw / 2.0}]] $ry2
            }
            if {$r == 0} {
                kouri::rect li $rx1 [kouri::snap [expr {$iy1 - $rw / 2.0}]] $rx2 [kouri::snap [expr {$uy + $b1}]]
            }
            if {$r == $rows - 1} {
                kouri::rect li $rx1 [kouri::snap [expr {$uy + $size - $b1}]] $rx2 [kouri::snap [expr {$iy2 + $rw / 2.0}]]
            }
        }
    }

    # Emitters. Unit-relative bands: outer net's met2 track and via box,
    # centre net's met3 track and its via box (met2 island).
    set tB  {3.55 4.55}
    set vB  {3.6 4.5}
    set tA  {2.05 3.25}
    set vA  {2.2 3.1}
    set vx1 2.3
    set vx2 4.4
    set rowsA {}
    set rowsB {}
    for {set r 0} {$r < $rows} {incr r} {
        set uy [expr {$ay + $r * $p}]
        set hasA 0; set hasB 0
        for {set c 0} {$c < $cols} {incr c} {
            set ux [expr {$ax + $c * $p}]
            set x1 [kouri::snap [expr {$ux + $vx1}]]
            set x2 [kouri::snap [expr {$ux + $vx2}]]
            if {[kouri::pnp_net $o $r $c] eq $centre_net} {
                set hasA 1
                kouri::via_stack m1 m3 $x1 [kouri::snap [expr {$uy + [lindex $vA 0]}]] \
                    $x2 [kouri::snap [expr {$uy + [lindex $vA 1]}]]
            } else {
                set hasB 1
                kouri::via_stack m1 m2 $x1 [kouri::snap [expr {$uy + [lindex $vB 0]}]] \
                    $x2 [kouri::snap [expr {$uy + [lindex $vB 1]}]]
            }
        }
        if {$hasB} {
            set y1 [kouri::snap [expr {$uy + [lindex $tB 0]}]]
            set y2 [kouri::snap [expr {$uy + [lindex $tB 1]}]]
            kouri::rect m2 0 $y1 [kouri::snap [expr {$ax + ($cols - 1) * $p + $px2}]] $y2
            lappend rowsB $y1 $y2
        }
        if {$hasA} {
            set y1 [kouri::snap [expr {$uy + [lindex $tA 0]}]]
            set y2 [kouri::snap [expr {$uy + [lindex $tA 1]}]]
            kouri::rect m3 [kouri::snap [expr {$ax + $px1}]] $y1 [kouri::snap $W] $y2
            lappend rowsA $y1 $y2
        }
    }
    # Spines, from the lowest track to the highest.
    set sB [list 0 [tcl::mathfunc::min {*}$rowsB] [kouri::snap $spine_w] [tcl::mathfunc::max {*}$rowsB]]
    set sA [list [kouri::snap [expr {$W - $spine_w}]] [tcl::mathfunc::min {*}$rowsA] [kouri::snap $W] [tcl::mathfunc::max {*}$rowsA]]
    kouri::rect m2 {*}$sB
    kouri::rect m3 {*}$sA
    kouri::term_add terms $outer_net m2 {*}$sB
    kouri::term_add terms $centre_net m3 {*}$sA

    # Ports: emitters on their spines, the tie net on the ring's bottom met1.
    kouri::label_port $centre_net m3 {*}$sA
    kouri::label_port $outer_net m2 {*}$sB
    lassign [lindex [dict get $terms $tie] 0] layer x1 y1 x2 y2
    kouri::label_port $tie m1 $x1 $y1 $x2 $y2 ground
    return $terms
}
