# ============================================================================
#  grid.tcl -- grid, number, name and option checks
# ============================================================================

# tests/tcl sources this file in tclsh, so no Magic command goes here.

namespace eval kouri {
    # Manufacturing grid of sky130, um
    variable grid 0.005
}

# ---- refusals --------------------------------------------------------------

# Stop the call with a message that names the argument and the rule
proc kouri::refuse {message} {
    return -code error -errorcode {KOURI REFUSED} $message
}

# An error message of proc kouri::name
proc kouri::prefix {name message} {
    if {[string match kouri::* $message]} {
        return $message
    }
    return "kouri::$name: $message"
}

# Run body in the caller's frame; its errors name proc kouri::name
proc kouri::in_proc {name body} {
    if {[catch {uplevel 1 $body} result options] == 1} {
        return -options $options [kouri::prefix $name $result]
    }
    return -options $options $result
}

# ---- numbers ---------------------------------------------------------------

# Grid steps in v (um)
proc kouri::steps {what v} {
    variable grid
    if {![string is double -strict $v]} {
        kouri::refuse "$what must be a number in um, got '$v'"
    }
    # 'string is double' takes Inf and NaN. Magic keeps coordinates as
    # 32-bit integers of 5 nm (about 1e7 um), so 1e6 um bounds them all.
    if {[catch {expr {abs($v) <= 1e6}} inside] || !$inside} {
        kouri::refuse "$what = $v um is not a number from -1e6 to 1e6 um (kouri's bound, well inside Magic's coordinates)"
    }
    set n [expr {$v / $grid}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        kouri::refuse "$what = $v um is off the 5 nm grid of sky130"
    }
    return $r
}

# A size v (um): on the grid, not negative, at least min
proc kouri::dim {what v {min 0} {why ""}} {
    set n [kouri::steps $what $v]
    if {$n < 0} {
        kouri::refuse "$what = $v um is negative (a size is zero or more)"
    }
    if {$n < [kouri::steps "$what (least)" $min]} {
        set message "$what = $v um is below its least value of $min um"
        if {$why ne ""} {
            append message " ($why)"
        }
        kouri::refuse $message
    }
    return [kouri::fmt $v]
}

# A coordinate (um) on the grid
proc kouri::coord {what v} {
    kouri::steps $what $v
    return [kouri::fmt $v]
}

# v (um) snapped to the nearest grid point
proc kouri::snap {v} {
    variable grid
    return [kouri::fmt [expr {round($v / $grid) * $grid}]]
}

# v (um) printed on the grid without float noise
proc kouri::fmt {v} {
    variable grid
    set s [format %.3f [expr {round($v / $grid) * $grid}]]
    if {$s eq "-0.000"} {
        set s 0.000
    }
    return $s
}

# A whole number of at least min
proc kouri::count {what v {min 1} {why ""}} {
    if {![string is integer -strict $v]} {
        kouri::refuse "$what must be a whole number, got '$v'"
    }
    if {$v < $min} {
        set message "$what = $v is below its least value of $min"
        if {$why ne ""} {
            append message " ($why)"
        }
        kouri::refuse $message
    }
    return $v
}

# ---- names -----------------------------------------------------------------

# A net, cell or instance name that Magic, netgen and ngspice all take
proc kouri::name {what v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        kouri::refuse "$what '$v' is not a name (a letter, then letters, digits or _)"
    }
    return $v
}

# Names that must differ, also when case is ignored: 'pairs' is a list of
# {what name} pairs
proc kouri::distinct {pairs} {
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $pairs]} {incr j} {
            lassign [lindex $pairs $i] what_a name_a
            lassign [lindex $pairs $j] what_b name_b
            if {$name_a eq $name_b} {
                kouri::refuse "$what_a '$name_a' and $what_b '$name_b' are the same net (they must differ)"
            }
            if {[string equal -nocase $name_a $name_b]} {
                kouri::refuse "$what_a '$name_a' and $what_b '$name_b' differ only in case\
                    (netgen and ngspice read names without case, so they would be one net)"
            }
        }
    }
}

# ---- boxes -----------------------------------------------------------------

# A box {x1 y1 x2 y2} on the grid with x1 < x2 and y1 < y2
proc kouri::box4 {what b} {
    if {![string is list $b] || [llength $b] != 4} {
        kouri::refuse "$what must be {x1 y1 x2 y2} in um, got '$b'"
    }
    lassign $b x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} {
        set $v [kouri::coord "$what $v" [set $v]]
    }
    if {[kouri::steps $what $x2] <= [kouri::steps $what $x1]
        || [kouri::steps $what $y2] <= [kouri::steps $what $y1]} {
        kouri::refuse "$what '$b' is empty or inside out (needs x1 < x2 and y1 < y2)"
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---- options ---------------------------------------------------------------

# Options of kouri::proc parsed against a dict of defaults
proc kouri::options {proc defaults arglist} {
    set known [join [lmap d [dict keys $defaults] {string cat - $d}] {, }]
    if {![string is list $arglist] || [llength $arglist] % 2} {
        kouri::refuse "kouri::$proc: options come in pairs of -name value, got '$arglist'"
    }
    set opts $defaults
    set seen {}
    foreach {k v} $arglist {
        set key [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $defaults $key]} {
            kouri::refuse "kouri::$proc: unknown option '$k' (known: $known)"
        }
        if {$key in $seen} {
            kouri::refuse "kouri::$proc: option '$k' is given twice (each option at most once)"
        }
        lappend seen $key
        dict set opts $key $v
    }
    return $opts
}

# ---- terminals -------------------------------------------------------------

# Add a rectangle of 'net' to a terminal dict
proc kouri::term_add {termsVar net layer x1 y1 x2 y2} {
    upvar 1 $termsVar terms
    dict lappend terms $net [list $layer [kouri::fmt $x1] [kouri::fmt $y1] [kouri::fmt $x2] [kouri::fmt $y2]]
}

# Names of one call that differ in case alone are refused; names holds
# {what name} pairs
proc kouri::names_distinct {names} {
    set seen {}
    foreach pair $names {
        lassign $pair what name
        foreach other $seen {
            lassign $other what_o name_o
            if {$name ne $name_o && [string equal -nocase $name $name_o]} {
                kouri::distinct [list $pair $other]
            }
        }
        lappend seen $pair
    }
}

# Rows of a -pattern of capital letters, each given dummies units of the
# dummy letter at both ends. kind and option name what the letters stand
# for ("device" of -devices, "string" of -strings); every letter of
# letters must have a unit. Returns the rows.
proc kouri::pattern_rows {pattern letters dummy dummies kind option} {
    if {![string is list $pattern] || [llength $pattern] == 0} {
        kouri::refuse "-pattern must be a list of rows of letters, got '$pattern'"
    }
    set end [string repeat $dummy $dummies]
    set rows {}
    foreach row $pattern {
        if {![regexp {^[A-Z]+$} $row]} {
            kouri::refuse "-pattern row '$row' is not a word of capital letters"
        }
        foreach ch [split $row ""] {
            if {$ch ne $dummy && $ch ni $letters} {
                kouri::refuse "-pattern row '$row' holds '$ch', which is no $kind of $option\
                    (known: [join $letters {, }]; $dummy is a dummy)"
            }
        }
        lappend rows $end$row$end
    }
    set cols [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $cols} {
            kouri::refuse "-pattern rows '[join $pattern { }]' differ in length (every row holds as many units)"
        }
    }
    foreach letter $letters {
        if {![string match *$letter* [join $rows ""]]} {
            kouri::refuse "$kind $letter has no unit in -pattern"
        }
    }
    return $rows
}
