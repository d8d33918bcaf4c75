# ============================================================================
#  rings.tcl -- closed p-tap and n-tap guard rings
# ============================================================================

namespace eval kouri {
    variable defaults
    dict set defaults ptap_ring  {width 0.5 net VSS}
    dict set defaults nwell_ring {width 0.5 net VDD fill 1}
    # Tap and contact of each ring kind (Magic's sky130A types)
    variable ringkind {
        ptap {tap psd cont psc}
        ntap {tap nsd cont nsc}
    }
    # Inset of the contact areas from each edge of the ring, um
    variable ringinset 0.125
    # n-well enclosure of the n+ tap, um (diff/tap.10)
    variable nwellenc 0.18
    # Least ring width, um
    variable ringmin {ptap 0.42 ntap 0.42 ntap_open 0.48}
    # Least inner box side, um
    variable innermin {ptap 0.27 ntap 0.27 ntap_open 1.63}
    # Magic writes the tap's implant 0.125 um past the tap and closes
    # implant gaps of up to 0.37 um in the GDS; psdm.1 and nsdm.1 want
    # 0.38 um, so one inner box side of 0.625 um is left between the two.
    variable implant {enclosure 0.125 closed 0.37 space 0.38}
    # Rules behind the least values
    variable ringwhy {
        width      "a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7"
        width_open "an open n-well ring, 0.36 um wider than the tap, diff/tap.10, is 0.84 um wide at least, nwell.1"
        inner      "the ring's facing taps are 0.27 um apart at least, difftap.3"
        inner_open "the open n-well's hole, 0.36 um narrower than the inner box, is 1.27 um wide at least, nwell.2a"
    }
}

# The four sides of a ring of width w around box b: bottom and top span
# the whole outer width, left and right the inner height
proc kouri::ring_sides {b w} {
    lassign $b x1 y1 x2 y2
    return [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2]]
}

# Ring arguments, returned as {box width}
proc kouri::ring_args {kind inner w net fill} {
    variable ringmin
    variable ringkind
    variable innermin
    variable ringwhy
    variable implant
    if {![dict exists $ringkind $kind]} {
        kouri::refuse "unknown ring kind '$kind' (known: [join [dict keys $ringkind] {, }])"
    }
    if {$fill ni {0 1}} {
        kouri::refuse "-fill must be 0 or 1, got '$fill'"
    }
    set open [expr {$kind eq "ntap" && !$fill}]
    set key [expr {$open ? "ntap_open" : $kind}]
    set b [kouri::box4 "inner box" $inner]
    set w [kouri::dim -width $w [dict get $ringmin $key] \
        [dict get $ringwhy [expr {$open ? "width_open" : "width"}]]]
    lassign $b x1 y1 x2 y2
    set least [dict get $innermin $key]
    set why [dict get $ringwhy [expr {$open ? "inner_open" : "inner"}]]
    set rule [dict get {ptap psdm.1 ntap nsdm.1} $kind]
    set sign [dict get {ptap p+ ntap n+} $kind]
    dict with implant {}
    foreach {side size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
        set n [kouri::steps "inner box $side" $size]
        if {$n < [kouri::steps least $least]} {
            kouri::refuse "inner box $side = [kouri::fmt $size] um is below its least value of $least um ($why)"
        }
        set gap [expr {$n - 2 * [kouri::steps implant $enclosure]}]
        if {$gap > [kouri::steps implant $closed] && $gap < [kouri::steps implant $space]} {
            kouri::refuse "inner box $side = [kouri::fmt $size] um leaves a [kouri::fmt [expr {$gap * $kouri::grid}]] um\
                gap in the ring's $sign implant, which Magic's GDS output does not close ($closed um at most)\
                and $rule forbids ($space um at least)"
        }
    }
    kouri::name -net $net
    return [list $b $w]
}

# Ring painted into the edit cell; returns its terminal dict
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

    # Contacts on the inner box grown by the inset, so that the sides meet
    # in the corners and the contact ring is one piece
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

# Ring cell, port on the bottom side's met1
proc kouri::ring_cell {kind cell inner w net fill use} {
    kouri::new_cell $cell {
        set terms [kouri::ring_draw $kind $inner $w $net $fill]
        lassign [lindex [kouri::terminal $terms $net] 0] layer x1 y1 x2 y2
        kouri::label_port $net m1 $x1 $y1 $x2 $y2 $use
        set terms
    }
}

# ---- public procs ----------------------------------------------------------

proc kouri::ptap_ring {cell inner args} {
    variable defaults
    kouri::guard ptap_ring {
        set o [kouri::options ptap_ring [dict get $defaults ptap_ring] $args]
        kouri::cell_name_check $cell
        kouri::ring_args ptap $inner [dict get $o width] [dict get $o net] 1
        kouri::ring_cell ptap $cell $inner [dict get $o width] [dict get $o net] 1 ground
    }
}

proc kouri::nwell_ring {cell inner args} {
    variable defaults
    kouri::guard nwell_ring {
        set o [kouri::options nwell_ring [dict get $defaults nwell_ring] $args]
        kouri::cell_name_check $cell
        kouri::ring_args ntap $inner [dict get $o width] [dict get $o net] [dict get $o fill]
        kouri::ring_cell ntap $cell $inner [dict get $o width] [dict get $o net] [dict get $o fill] power
    }
}
