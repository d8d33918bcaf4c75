# ============================================================================
#  pnp_draw.tcl -- units, guard ring and emitter routing of pnp_array
# ============================================================================

namespace eval kouri {
    # Emitter routing about each unit's met1 pad, um
    variable pnp_via1_inset    0.475   ;# via1 box from the pad's ends
    variable pnp_via1_half     0.45    ;# via1 box half width
    variable pnp_track_half    0.5     ;# track half width
    variable pnp_via2_clear    0.125   ;# via2 box from the pad
    variable pnp_via2_length   0.6     ;# via2 box along the track
    # Magic writes the p+ implant of the ring's tap 0.125 um past the tap.
    # The spines reach as far, so that the cell's box has the same lower
    # left corner in Magic and in the GDS.
    variable pnp_implant       0.125
}

# ---- frame of the routing --------------------------------------------------
# The emitters are routed along lines of units: rows, or columns when every
# row holds a centre unit. Routing coordinates are (u, v), u along the
# lines and v across them; along columns they are (y, x).

proc kouri::pnp_box {flip u1 v1 u2 v2} {
    if {$flip} {
        return [list $v1 $u1 $v2 $u2]
    }
    return [list $u1 $v1 $u2 $v2]
}

proc kouri::pnp_rect {flip layer u1 v1 u2 v2} {
    set b [lmap v [kouri::pnp_box $flip $u1 $v1 $u2 $v2] {kouri::snap $v}]
    kouri::rect $layer {*}$b
    return $b
}

proc kouri::pnp_via {flip from to u1 v1 u2 v2} {
    set b [lmap v [kouri::pnp_box $flip $u1 $v1 $u2 $v2] {kouri::snap $v}]
    kouri::via_stack $from $to {*}$b
    return $b
}

# ---- drawing ---------------------------------------------------------------

proc kouri::pnp_draw {o dev} {
    variable spine_w
    variable spine_gap
    variable pnp_via1_inset
    variable pnp_via1_half
    variable pnp_track_half
    variable pnp_via2_clear
    variable pnp_via2_length
    variable pnp_implant
    dict with o {}
    set size  [dict get $dev size]
    set p     [dict get $dev pitch]
    lassign [dict get $dev pad] px1 py1 px2 py2
    lassign [dict get $dev base] bi bo
    lassign [dict get $dev coll] ci co
    lassign $centre cr cc
    set rw $ring_width
    set g  $ring_gap
    set sw $spine_w
    set sg $spine_gap

    # Routing direction
    set flip [expr {$cr == $rows}]
    if {$flip} {
        set lines $cols
        set units $rows
    } else {
        set lines $rows
        set units $cols
    }

    # Array of units: lower left at (ax, ay)
    set spine_side [expr {2 * ($sw + $sg) + $rw + $g}]
    set other_side [expr {$pnp_implant + $rw + $g}]
    lassign [kouri::pnp_box $flip $spine_side $other_side 0 0] ax ay
    set aw [expr {($cols - 1) * $p + $size}]
    set ah [expr {($rows - 1) * $p + $size}]
    set inner [list [expr {$ax - $g}] [expr {$ay - $g}] [expr {$ax + $aw + $g}] [expr {$ay + $ah + $g}]]
    lassign $inner ix1 iy1 ix2 iy2

    # Units
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set ux [kouri::snap [expr {$ax + $c * $p}]]
            set uy [kouri::snap [expr {$ay + $r * $p}]]
            box values ${ux}um ${uy}um ${ux}um ${uy}um
            magic::gencell sky130::$device Q_${r}_${c}
        }
    }

    # Guard ring
    set terms [dict create]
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

    # Emitters. Both nets alike: via1 over the middle of every unit's pad
    # to a met2 track along the line. The outer net's tracks end on the
    # inner spines, one each side of the ring. The centre net's track takes
    # via2 just past the block's first and last pads and leaves on met3 over
    # the outer units, both ways, to the outer spines (met2, via2 again).
    set a0 $spine_side
    set b0 $other_side
    set length [expr {2 * $spine_side + ($units - 1) * $p + $size}]
    set width  [expr {2 * $other_side + ($lines - 1) * $p + $size}]
    lassign [kouri::pnp_box $flip $px1 $py1 $px2 $py2] pad_a1 pad_v1 pad_a2 pad_v2
    set pad_mid [expr {($pad_v1 + $pad_v2) / 2.0}]
    set via1_a [expr {$pad_a1 + $pnp_via1_inset}]
    set via1_b [expr {$pad_a2 - $pnp_via1_inset}]
    set via2_a [expr {$pad_a1 - $pnp_via2_clear - $pnp_via2_length}]
    set via2_b [expr {$pad_a2 + $pnp_via2_clear + $pnp_via2_length}]
    set outer_a [expr {$sw + $sg}]
    set outer_b [expr {$length - $sw - $sg}]

    # Spines: the outer one of each side for the centre net
    set spines [dict create]
    foreach {net u1 u2} [list \
            $centre_net 0 $sw \
            $outer_net  $outer_a [expr {$outer_a + $sw}] \
            $outer_net  [expr {$outer_b - $sw}] $outer_b \
            $centre_net [expr {$length - $sw}] $length] {
        set b [kouri::pnp_rect $flip m2 $u1 0 $u2 $width]
        dict lappend spines $net $b
    }

    for {set i 0} {$i < $lines} {incr i} {
        set vc [expr {$b0 + $i * $p + $pad_mid}]
        set t1 [expr {$vc - $pnp_track_half}]
        set t2 [expr {$vc + $pnp_track_half}]
        set first -1
        set last  -1
        for {set j 0} {$j < $units} {incr j} {
            set u [expr {$a0 + $j * $p}]
            kouri::pnp_via $flip m1 m2 [expr {$u + $via1_a}] [expr {$vc - $pnp_via1_half}] \
                [expr {$u + $via1_b}] [expr {$vc + $pnp_via1_half}]
            lassign [kouri::pnp_box $flip $i $j 0 0] r c
            if {[kouri::pnp_net $o $r $c] eq $centre_net} {
                if {$first < 0} { set first $j }
                set last $j
            }
        }

        # Line of outer units only
        if {$first < 0} {
            kouri::pnp_rect $flip m2 $outer_a $t1 $outer_b $t2
            continue
        }

        # Outer units on either side of the centre block
        if {$first > 0} {
            kouri::pnp_rect $flip m2 $outer_a $t1 [expr {$a0 + ($first - 1) * $p + $via1_b}] $t2
        }
        if {$last < $units - 1} {
            kouri::pnp_rect $flip m2 [expr {$a0 + ($last + 1) * $p + $via1_a}] $t1 $outer_b $t2
        }

        # Centre block, and its way out on met3
        set ua [expr {$a0 + $first * $p + $via2_a}]
        set ub [expr {$a0 + $last * $p + $via2_b}]
        kouri::pnp_rect $flip m2 $ua $t1 $ub $t2
        kouri::pnp_via $flip m2 m3 $ua $t1 [expr {$ua + $pnp_via2_length}] $t2
        kouri::pnp_via $flip m2 m3 [expr {$ub - $pnp_via2_length}] $t1 $ub $t2
        kouri::pnp_rect $flip m3 0 $t1 [expr {$ua + $pnp_via2_length}] $t2
        kouri::pnp_rect $flip m3 [expr {$ub - $pnp_via2_length}] $t1 $length $t2
        kouri::pnp_via $flip m2 m3 0 $t1 $sw $t2
        kouri::pnp_via $flip m2 m3 [expr {$length - $sw}] $t1 $length $t2
    }

    # Ports: both emitters on the spines left of the ring (below it when
    # columns are routed), the tie net on the ring's bottom met1
    foreach net [list $centre_net $outer_net] {
        foreach b [dict get $spines $net] {
            kouri::term_add terms $net m2 {*}$b
        }
        kouri::label_port $net m2 {*}[lindex [dict get $spines $net] 0]
    }
    lassign [lindex [dict get $terms $tie] 0] layer x1 y1 x2 y2
    kouri::label_port $tie m1 $x1 $y1 $x2 $y2 ground
    return $terms
}
