# ============================================================================
#  mim_cap.tcl -- MiM capacitor array with guard ring and shield
# ============================================================================

namespace eval kouri {
    variable defaults
    dict set defaults mim_cap {
        rows 2 cols 2 w 10 l 10 gap 1.2 nets {TOP BOTTOM} tie VSS
        shield m2 ring_width 0.5 ring_gap 1
    }
    # Unit sides the generator draws as given (wmin, lmin, wmax and lmax
    # of sky130::sky130_fd_pr__cap_mim_m3_1_defaults), um
    variable mim_side  {2 30}
    # The generator centres the plate on its origin: half of each side
    # must lie on the grid, so sides step by 0.01 um
    variable mim_step  0.01
    # Unit cell from the plate's sides w and l, um from its lower left:
    # the cell is w + 1.86 by l + 0.4 (the bottom plate's metal3, which
    # reaches 0.2 past the plate and 1.66 past it on the right for the
    # bottom contact). Top plate and bottom contact on metal4, as
    # {x1 y1 x2 y2}, each corner an offset from 0 or from w or l.
    variable mim_unit {
        margin {1.86 0.4}
        top    {0.395 0.395 0.005 0.005}
        bottom {1.36 0.06 1.84 0.34}
    }
    # Least gap between unit cells: capm.11 keeps the metal3 of another
    # unit 1.34 um from a plate, which lies 0.2 um inside its cell
    variable mim_gap_min 1.14
    # Straps and buses on metal4, um
    variable mim_strap     1.0    ;# top plate strap across a gap
    variable mim_bus       2.0    ;# bus width
    variable mim_bus_space 0.5    ;# unit cells to bus
    # Layers of the shield plane under the units
    variable mim_shields {m1 m2 none}
}

# ---- checks ----------------------------------------------------------------

# A unit side: on the 0.01 um step and inside the generator's range
proc kouri::mim_side {what v} {
    variable mim_side
    variable mim_step
    set side [kouri::dim $what $v [lindex $mim_side 0] \
        "the generator's smallest cap_mim_m3_1 side"]
    if {[kouri::steps $what $v] % [kouri::steps step $mim_step]} {
        kouri::refuse "$what = $v um is off the $mim_step um step (the generator centres the plate\
            on its origin, so half of each side must lie on the 5 nm grid)"
    }
    if {[kouri::steps $what $v] > [kouri::steps greatest [lindex $mim_side 1]]} {
        kouri::refuse "$what = $v um is above its greatest value of [lindex $mim_side 1] um\
            (the generator's largest cap_mim_m3_1 side)"
    }
    return $side
}

# Options of mim_cap, defaults filled in
proc kouri::mim_args {arglist} {
    variable defaults
    variable ringmin
    variable ringwhy
    variable mim_gap_min
    variable mim_shields
    kouri::in_proc mim_cap {
        set o [kouri::options mim_cap [dict get $defaults mim_cap] $arglist]
        dict with o {}
        kouri::count -rows $rows 1 "an array has at least one unit a side"
        kouri::count -cols $cols 1 "an array has at least one unit a side"
        set w [kouri::mim_side -w $w]
        set l [kouri::mim_side -l $l]
        set gap [kouri::dim -gap $gap $mim_gap_min "a plate is 0.2 um inside its unit cell,\
            and capm.11 keeps the metal3 of another unit 1.34 um from it"]
        if {![string is list $nets] || [llength $nets] != 2} {
            kouri::refuse "-nets must name the top and the bottom plate's nets, got '$nets'"
        }
        foreach n $nets {
            kouri::name -nets $n
        }
        kouri::name -tie $tie
        kouri::distinct [list [list "-nets top" [lindex $nets 0]] \
            [list "-nets bottom" [lindex $nets 1]] [list -tie $tie]]
        if {$shield ni $mim_shields} {
            kouri::refuse "-shield '$shield' is not a shield layer (known: [join $mim_shields {, }])"
        }
        set ring_width [kouri::dim -ring_width $ring_width [dict get $ringmin ptap] [dict get $ringwhy width]]
        set ring_gap [kouri::dim -ring_gap $ring_gap]
        dict create rows $rows cols $cols w $w l $l gap $gap nets $nets tie $tie \
            shield $shield ring_width $ring_width ring_gap $ring_gap
    }
}

# ---- geometry --------------------------------------------------------------

# Unit cell of plate sides w, l: {width height top bottom}, the metal4 of
# the top plate and of the bottom contact from the cell's lower left
proc kouri::mim_unit {w l} {
    variable mim_unit
    lassign [dict get $mim_unit margin] mx my
    lassign [dict get $mim_unit top] tx1 ty1 tx2 ty2
    lassign [dict get $mim_unit bottom] bx1 by1 bx2 by2
    return [list [kouri::fmt [expr {$w + $mx}]] [kouri::fmt [expr {$l + $my}]] \
        [list $tx1 $ty1 [kouri::fmt [expr {$w + $tx2}]] [kouri::fmt [expr {$l + $ty2}]]] \
        [list [kouri::fmt [expr {$w + $bx1}]] $by1 [kouri::fmt [expr {$w + $bx2}]] [kouri::fmt [expr {$l + $by2}]]]]
}

# ---- drawing ---------------------------------------------------------------

proc kouri::mim_draw {o} {
    variable mim_strap
    variable mim_bus
    variable mim_bus_space
    dict with o {}
    lassign $nets top bottom
    lassign [kouri::mim_unit $w $l] uw uh utop ubot
    lassign $utop tx1 ty1 tx2 ty2
    lassign $ubot bx1 by1 bx2 by2
    set rw $ring_width
    set px [expr {$uw + $gap}]
    set py [expr {$uh + $gap}]
    set aw [expr {($cols - 1) * $px + $uw}]
    set ah [expr {($rows - 1) * $py + $uh}]

    # Array's lower left, buses below and above it, ring around all
    set ax [expr {$rw + $ring_gap}]
    set ay [expr {$rw + $ring_gap + $mim_bus + $mim_bus_space}]
    set bus_low  [list $ax [expr {$ay - $mim_bus_space - $mim_bus}] [expr {$ax + $aw}] [expr {$ay - $mim_bus_space}]]
    set bus_high [list $ax [expr {$ay + $ah + $mim_bus_space}] [expr {$ax + $aw}] [expr {$ay + $ah + $mim_bus_space + $mim_bus}]]
    set inner [list $rw $rw [expr {$ax + $aw + $ring_gap}] [expr {[lindex $bus_high 3] + $ring_gap}]]

    # Units: the generator's origin is the middle of the unit cell
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set ux [expr {$ax + $c * $px}]
            set uy [expr {$ay + $r * $py}]
            kouri::device sky130_fd_pr__cap_mim_m3_1 C_${r}_$c \
                [kouri::snap [expr {$ux + $uw / 2.0}]] [kouri::snap [expr {$uy + $uh / 2.0}]] w $w l $l
        }
    }

    # Columns: top plates joined up to the upper bus, bottom contacts
    # down to the lower bus, all on metal4
    set half [expr {$mim_strap / 2.0}]
    for {set c 0} {$c < $cols} {incr c} {
        set ux [expr {$ax + $c * $px}]
        set mid [expr {$ux + ($tx1 + $tx2) / 2.0}]
        for {set r 0} {$r < $rows} {incr r} {
            set uy [expr {$ay + $r * $py}]
            set next [expr {$r == $rows - 1 ? [lindex $bus_high 1] : $uy + $py + $ty1}]
            kouri::rect m4 [kouri::snap [expr {$mid - $half}]] [kouri::snap [expr {$uy + $ty2}]] \
                [kouri::snap [expr {$mid + $half}]] [kouri::snap $next]
            set last [expr {$r == 0 ? [lindex $bus_low 3] : $uy - $py + $by2}]
            kouri::rect m4 [kouri::snap [expr {$ux + $bx1}]] [kouri::snap $last] \
                [kouri::snap [expr {$ux + $bx2}]] [kouri::snap [expr {$uy + $by1}]]
        }
    }
    set bus_low  [lmap v $bus_low {kouri::snap $v}]
    set bus_high [lmap v $bus_high {kouri::snap $v}]
    kouri::rect m4 {*}$bus_low
    kouri::rect m4 {*}$bus_high

    # Guard ring, and the shield plane over the ring's outer box
    set ring [kouri::ring_draw ptap $inner $rw $tie 1]
    set terms [dict create]
    dict set terms $top [list [list m4 {*}$bus_high]]
    dict set terms $bottom [list [list m4 {*}$bus_low]]
    dict set terms $tie [dict get $ring $tie]
    lassign $inner ix1 iy1 ix2 iy2
    set outer [lmap v [list 0 0 [expr {$ix2 + $rw}] [expr {$iy2 + $rw}]] {kouri::snap $v}]
    if {$shield ne "none"} {
        kouri::rect $shield {*}$outer
        kouri::term_add terms $tie $shield {*}$outer
    }

    # Shield on metal2 joined to the ring's metal1 on the top, left and
    # right sides. The side boxes stop a ring width short of the top
    # side's, since cut arrays of abutting boxes could meet closer than
    # via1's spacing. The bottom side carries the port, and Magic resizes
    # a metal1 label that lies over via1.
    if {$shield eq "m2"} {
        lassign [kouri::ring_sides $inner $rw] low high left right
        kouri::via_stack m1 m2 {*}[lmap v $high {kouri::snap $v}]
        foreach side [list $left $right] {
            lassign $side x1 y1 x2 y2
            kouri::via_stack m1 m2 {*}[lmap v [list $x1 $y1 $x2 [expr {$y2 - $rw}]] {kouri::snap $v}]
        }
    }

    # Ports: plates on their buses, the tie on the ring's bottom metal1
    kouri::label_port $top m4 {*}$bus_high
    kouri::label_port $bottom m4 {*}$bus_low
    lassign [lindex [dict get $terms $tie] 0] layer x1 y1 x2 y2
    kouri::label_port $tie m1 $x1 $y1 $x2 $y2 ground
    return $terms
}

# ---- public procs ----------------------------------------------------------

proc kouri::mim_cap {cell args} {
    kouri::guard mim_cap {
        kouri::cell_name_check $cell
        set o [kouri::mim_args $args]
        kouri::new_cell $cell {
            kouri::mim_draw $o
        }
    }
}
