# ============================================================================
#  pnp.tcl -- common-centroid PNP array: checks and unit nets
# ============================================================================

namespace eval kouri {
    variable defaults
    dict set defaults pnp_array {
        rows 3 cols 3 centre {} nets {E1 E2} centre_net {} tie VSS
        ring_width 0.5 ring_gap 0.6
        device sky130_fd_pr__pnp_05v5_W3p40L3p40
    }
    # Fixed kit devices: the generator's name and, in um from the unit's
    # lower left, its size, array pitch (collector rings overlap so that
    # their taps merge), emitter pad (met1), and the li1 bands of the base
    # and collector rings (distance from the unit's edge)
    variable pnpdev {
        sky130_fd_pr__pnp_05v5_W3p40L3p40 {
            size 6.7 pitch 6.44 pad {1.825 1.825 4.875 4.875}
            base {0.945 1.305} coll {0.13 0.625}
        }
    }
    # Spine width and spine to ring spacing, um
    variable spine_w 0.8
    variable spine_gap 0.5
}

# ---- checks ----------------------------------------------------------------

# Options of pnp_array, defaults filled in and the outer net added
proc kouri::pnp_args {arglist} {
    variable defaults
    variable pnpdev
    variable ringmin
    variable ringwhy
    kouri::in_proc pnp_array {
        set o [kouri::options pnp_array [dict get $defaults pnp_array] $arglist]
        dict with o {}
        kouri::count -rows $rows 1 "an array has at least one unit a side"
        kouri::count -cols $cols 1 "an array has at least one unit a side"
        if {![dict exists $pnpdev $device]} {
            kouri::refuse "-device '$device' is not a device that kouri arrays\
                (known: [join [dict keys $pnpdev] {, }])"
        }
        if {$centre eq ""} {
            set centre [list [expr {$rows % 2 ? 1 : 2}] [expr {$cols % 2 ? 1 : 2}]]
        }
        if {![string is list $centre] || [llength $centre] != 2} {
            kouri::refuse "-centre must be {rows cols} of the centre block, got '$centre'"
        }
        lassign $centre cr cc
        kouri::count "-centre rows" $cr 1 "the centre block holds at least one unit"
        kouri::count "-centre cols" $cc 1 "the centre block holds at least one unit"
        if {$cr > $rows || $cc > $cols || ($rows - $cr) % 2 || ($cols - $cc) % 2} {
            kouri::refuse "-centre {$cr $cc} does not fit a $rows x $cols array with equal units on each side"
        }
        if {$cr * $cc == $rows * $cols} {
            kouri::refuse "-centre {$cr $cc} leaves no unit for the second net of a $rows x $cols array"
        }
        if {![string is list $nets] || [llength $nets] != 2} {
            kouri::refuse "-nets must name two emitter nets, got '$nets'"
        }
        foreach n $nets {
            kouri::name -nets $n
        }
        kouri::name -tie $tie
        kouri::distinct [list [list "-nets name 1" [lindex $nets 0]] \
            [list "-nets name 2" [lindex $nets 1]] [list -tie $tie]]
        if {$centre_net eq ""} {
            set centre_net [lindex $nets 0]
        }
        if {$centre_net ni $nets} {
            kouri::refuse "-centre_net '$centre_net' is not one of the emitter nets ([join $nets {, }])"
        }
        kouri::dim -ring_width $ring_width [dict get $ringmin ptap] [dict get $ringwhy width]
        kouri::dim -ring_gap $ring_gap 0.505 "the ring's p+ implant reaches 0.125 um inside it and\
            the units' implant reaches their edge, and psdm.1 wants 0.38 um between them"
        dict set o centre [list $cr $cc]
        dict set o centre_net $centre_net
        dict set o outer_net [lindex [lsearch -all -inline -not -exact $nets $centre_net] 0]
        set o
    }
}

# Net of unit (r, c): the centre net inside the centre block, else the
# outer net
proc kouri::pnp_net {o r c} {
    lassign [dict get $o centre] cr cc
    set r0 [expr {([dict get $o rows] - $cr) / 2}]
    set c0 [expr {([dict get $o cols] - $cc) / 2}]
    if {$r >= $r0 && $r < $r0 + $cr && $c >= $c0 && $c < $c0 + $cc} {
        return [dict get $o centre_net]
    }
    return [dict get $o outer_net]
}

# ---- public procs ----------------------------------------------------------

proc kouri::pnp_array {cell args} {
    variable pnpdev
    kouri::guard pnp_array {
        kouri::cell_name_check $cell
        set o [kouri::pnp_args $args]
        set dev [dict get $pnpdev [dict get $o device]]
        kouri::new_cell $cell {
            kouri::pnp_draw $o $dev
        }
    }
}
