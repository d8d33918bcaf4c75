# kouri guard rings: closed rings of tap (with its implant), li1 and met1
# around an inner box, each side contacted along its whole length, joined
# to one net. ptap rings tie the substrate (p+ tap); nwell rings are n+
# taps in an n-well that covers the ring and, by default, the inner box.

namespace eval kouri {
    # Tap and contact of each ring kind (Magic's sky130A types).
    variable ringkind {
        ptap {tap psd cont psc}
        ntap {tap nsd cont nsc}
    }
    # Inset of the contact areas from each edge of the ring, um.
    variable ringinset 0.125
    # n-well enclosure of the n+ tap, um.
    variable nwellenc 0.18
    # Least ring width: a 0.17 um contact with its inset each side, um;
    # an n-well ring that is not filled also needs the well's 0.84 um.
    variable ringmin {ptap 0.42 ntap 0.42 ntap_open 0.48}
}

# The four sides of a ring of width w around box b, as rectangles:
# bottom and top span the whole outer width, left and right the inner
# height, so that the four meet in the corners.
proc kouri::ring_sides {b w} {
    lassign $b x1 y1 x2 y2
    return [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2]]
}

# Check the arguments of a ring; returns {box width}.
proc kouri::ring_args {kind inner w net fill} {
    variable ringmin
    variable ringkind
    if {![dict exists $ringkind $kind]} {
        error "kouri: unknown ring kind '$kind' (known: [join [dict keys $ringkind] {, }])"
    }
    set b [kouri::box4 "inner box" $inner]
    set least [dict get $ringmin $kind]
    if {$kind eq "ntap" && !$fill} {
        set least [dict get $ringmin ntap_open]
    }
    set w [kouri::dim "ring width" $w $least]
    kouri::name net $net
    if {![string is boolean -strict $fill]} {
        error "kouri: fill must be 0 or 1, got '$fill'"
    }
    return [list $b $w]
}

# Paint a ring into the edit cell. Returns its terminal dict:
# net -> the met1 and li1 rectangles of the four sides.
proc kouri::ring_draw {kind inner w net {fill 1}} {
    variable ringkind
    variable ringinset
    variable nwellenc
    lassign [kouri::ring_args $kind $inner $w $net $fill] b w
    set tap  [dict get $ringkind $kind tap]
    set cont [dict get $ringkind $kind cont]
    set terms [dict create]
    if {$kind eq "ntap"} {
        lassign $b x1 y1 x2 y2
        set e $nwellenc
        if {$fill} {
            kouri::rect nwell [expr {$x1 - $w - $e}] [expr {$y1 - $w - $e}] \
                [expr {$x2 + $w + $e}] [expr {$y2 + $w + $e}]
        } else {
            set wb [list [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]]
            foreach s [kouri::ring_sides $wb [expr {$w + 2 * $e}]] {
                kouri::rect nwell {*}$s
            }
        }
    }
    foreach s [kouri::ring_sides $b $w] {
        kouri::rect $tap {*}$s
        kouri::rect li {*}$s
        kouri::rect m1 {*}$s
        kouri::term_add terms $net m1 {*}$s
        kouri::term_add terms $net li {*}$s
    }
    # Contacts: a ring of contact area inset by ringinset from both edges;
    # its sides are ring_sides of the grown inner box, so they meet in the
    # corners and the contact ring is one piece.
    lassign $b x1 y1 x2 y2
    set i $ringinset
    set cb [list [expr {$x1 - $i}] [expr {$y1 - $i}] [expr {$x2 + $i}] [expr {$y2 + $i}]]
    set cw [expr {$w - 2 * $i}]
    foreach s [kouri::ring_sides $cb $cw] {
        kouri::rect $cont {*}$s
        kouri::rect mcon {*}$s
    }
    return $terms
}

# kouri::ptap_ring CELL {x1 y1 x2 y2} ?-width 0.5? ?-net VSS?
# A new cell holding a closed p-tap ring around the inner box, labelled
# as port 'net' on met1.
proc kouri::ptap_ring {cell inner args} {
    set o [kouri::options ptap_ring {width 0.5 net VSS} $args]
    kouri::name cell $cell
    kouri::ring_args ptap $inner [dict get $o width] [dict get $o net] 1
    return [kouri::ring_cell ptap $cell $inner [dict get $o width] [dict get $o net] 1 ground]
}

# kouri::nwell_ring CELL {x1 y1 x2 y2} ?-width 0.5? ?-net VDD? ?-fill 1?
# A new cell holding a closed n-tap ring in n-well around the inner box;
# with -fill 1 the n-well covers the inner box too, as for PMOS inside.
proc kouri::nwell_ring {cell inner args} {
    set o [kouri::options nwell_ring {width 0.5 net VDD fill 1} $args]
    kouri::name cell $cell
    kouri::ring_args ntap $inner [dict get $o width] [dict get $o net] [dict get $o fill]
    return [kouri::ring_cell ntap $cell $inner [dict get $o width] [dict get $o net] [dict get $o fill] power]
}

proc kouri::ring_cell {kind cell inner w net fill use} {
    kouri::new_cell $cell {
        set terms [kouri::ring_draw $kind $inner $w $net $fill]
        # The port label on the bottom side's met1.
        lassign [lindex [kouri::terminal $terms $net] 0] layer x1 y1 x2 y2
        kouri::label_port $net m1 $x1 $y1 $x2 $y2 $use
        set terms
    }
}
