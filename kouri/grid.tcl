# kouri grid and argument helpers: pure Tcl, no Magic command, so that
# tclsh can test them too.

namespace eval kouri {
    # Manufacturing grid of sky130, um.
    variable grid 0.005
}

# Number of grid steps in v (um), or an error naming 'what' when v is not a
# number or does not lie on the 5 nm grid.
proc kouri::steps {what v} {
    variable grid
    if {![string is double -strict $v]} {
        error "kouri: $what must be a number in um, got '$v'"
    }
    set n [expr {$v / $grid}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "kouri: $what = $v um is off the 5 nm grid"
    }
    return $r
}

# v itself, checked: on the grid and at least min (um). A negative value
# fails with its own message.
proc kouri::dim {what v {min 0}} {
    set n [kouri::steps $what $v]
    if {$n < 0} {
        error "kouri: $what = $v um is negative"
    }
    if {$n < [kouri::steps "$what (least)" $min]} {
        error "kouri: $what = $v um is below its least value of $min um"
    }
    return [kouri::fmt $v]
}

# Coordinate on the grid (may be negative).
proc kouri::coord {what v} {
    kouri::steps $what $v
    return [kouri::fmt $v]
}

# Snap v (um) to the nearest grid point and print it without float noise.
proc kouri::snap {v} {
    variable grid
    return [kouri::fmt [expr {round($v / $grid) * $grid}]]
}

proc kouri::fmt {v} {
    variable grid
    set s [format %.3f [expr {round($v / $grid) * $grid}]]
    # -0.000 -> 0.000
    if {$s eq "-0.000"} { set s 0.000 }
    return $s
}

# A positive whole number.
proc kouri::count {what v {min 1}} {
    if {![string is integer -strict $v]} {
        error "kouri: $what must be a whole number, got '$v'"
    }
    if {$v < $min} {
        error "kouri: $what = $v is below its least value of $min"
    }
    return $v
}

# A net or cell name that Magic labels, netgen and ngspice all take.
proc kouri::name {what v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        error "kouri: $what '$v' is not a name (a letter, then letters, digits or _)"
    }
    return $v
}

# An inner box {x1 y1 x2 y2} on the grid with x1 < x2 and y1 < y2.
proc kouri::box4 {what b} {
    if {[llength $b] != 4} {
        error "kouri: $what must be {x1 y1 x2 y2} in um, got '$b'"
    }
    lassign $b x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} {
        set $v [kouri::coord "$what $v" [set $v]]
    }
    if {[kouri::steps $what $x2] <= [kouri::steps $what $x1]
        || [kouri::steps $what $y2] <= [kouri::steps $what $y1]} {
        error "kouri: $what '$b' is empty or inside out (needs x1 < x2 and y1 < y2)"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Options: parse 'args' against a dict of defaults; an unknown option or
# a missing value is an error.
proc kouri::options {proc defaults arglist} {
    set opts $defaults
    if {[llength $arglist] % 2} {
        error "kouri::$proc: options come in pairs, got '$arglist'"
    }
    foreach {k v} $arglist {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $key]} {
            error "kouri::$proc: unknown option '$k' (known: [join [lmap d [dict keys $defaults] {string cat - $d}] {, }])"
        }
        dict set opts $key $v
    }
    return $opts
}

# Add a terminal rectangle to a terminal dict.
proc kouri::term_add {termsVar net layer x1 y1 x2 y2} {
    upvar 1 $termsVar terms
    dict lappend terms $net [list $layer [kouri::fmt $x1] [kouri::fmt $y1] [kouri::fmt $x2] [kouri::fmt $y2]]
}
