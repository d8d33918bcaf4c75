# ============================================================================
#  route.tcl -- cells, devices, rectangles, vias, straps and port labels
# ============================================================================

namespace eval kouri {
    # Routing layers from the bottom, and the contact between each pair
    variable metals   {li m1 m2 m3 m4 m5}
    variable cuts     {mcon via1 via2 via3 via4}
    # Least side of each contact area as Magic draws it, um
    variable cutmin   {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    # Metal around a contact area on every side, um (generous, so that
    # every direction passes)
    variable cutenc   0.06
    # Least metal width, um
    variable metalmin {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
    # Magic's type of each routing layer, and the types that carry it
    variable magicname {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
    variable carriers {
        li {locali mcon psc nsc ndc pdc pc}
        m1 {metal1 mcon via1}
        m2 {metal2 via1 via2}
        m3 {metal3 via2 via3}
        m4 {metal4 via3 via4}
        m5 {metal5 via4}
    }
    # Layer names Magic has taken, with its own name for each
    variable known_types {}
}

# ---- layers ----------------------------------------------------------------

# Routing layer
proc kouri::layer_check {layer} {
    variable metals
    if {$layer ni $metals} {
        kouri::refuse "layer '$layer' is not a routing layer (known: [join $metals {, }])"
    }
    return $layer
}

# Magic layer type, returned by Magic's name
proc kouri::magic_type {layer} {
    variable known_types
    if {[dict exists $known_types $layer]} {
        return [dict get $known_types $layer]
    }
    # Magic takes comma lists and prints a complaint for unknown names
    # without raising an error, so the name is read before it is asked.
    set type ""
    if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $layer]} {
        set type [tech layers $layer]
    }
    if {$type eq "" || $type ni [tech layers *]} {
        kouri::refuse "layer '$layer' is not a layer type of Magic's [tech name] technology\
            ('tech layers' lists them)"
    }
    dict set known_types $layer $type
    return $type
}

# ---- cells -----------------------------------------------------------------

# Name of a new cell
proc kouri::cell_name_check {name} {
    kouri::name cell $name
    if {[string match -nocase sky130_* $name]} {
        kouri::refuse "cell '$name' is named like a kit cell (names that start with sky130_ are the kit's)"
    }
    foreach c [cellname list allcells] {
        if {$c eq $name} {
            kouri::refuse "cell '$name' exists already (a new cell takes a name not in Magic's cell list)"
        }
        if {[string equal -nocase $c $name]} {
            kouri::refuse "cell '$name' differs only in case from the cell '$c'\
                (netgen and ngspice read names without case)"
        }
    }
    return $name
}

# New cell drawn by a script in the caller's frame
proc kouri::new_cell {name body} {
    kouri::guard new_cell {
        kouri::cell_name_check $name
        kouri::edit_in_place_check
        cellname create $name
        load $name
        uplevel 1 $body
    }
}

# ---- devices ---------------------------------------------------------------

# Generator device with its own origin at (x, y); returns its cell
proc kouri::device {gen inst x y args} {
    kouri::guard device {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $gen]
            || [info commands ::sky130::${gen}_defaults] eq ""} {
            kouri::refuse "device '$gen' is not a device of Magic's sky130 generator"
        }
        kouri::name instance $inst
        if {[instance list celldef $inst] ne ""} {
            kouri::refuse "instance '$inst' exists already in the edit cell (the generator would redraw it)"
        }
        foreach other [cellname list childinst [cellname list window]] {
            if {[string equal -nocase $other $inst]} {
                kouri::refuse "instance '$inst' differs only in case from the instance '$other'\
                    (netgen and ngspice read names without case)"
            }
        }
        set x [kouri::coord "device x" $x]
        set y [kouri::coord "device y" $y]
        if {[llength $args] % 2} {
            kouri::refuse "device parameters come in pairs of name value, got '$args'"
        }
        kouri::device_check $gen $args
        kouri::edit_in_place_check

        set parent [cellname list window]
        box values 0 0 0 0
        magic::gencell sky130::$gen $inst {*}$args
        set def [instance list celldef $inst]

        # The generator puts the lower left of the device cell's box at the
        # cursor box; read that box in the device's own coordinates.
        load $def
        select top cell
        set units [units]
        units internal
        lassign [box values] bx1 by1
        units {*}$units
        load $parent
        select cell $inst
        set gx [expr {$x + $bx1 * $kouri::grid}]
        set gy [expr {$y + $by1 * $kouri::grid}]
        move to [kouri::fmt $gx]um [kouri::fmt $gy]um
        select clear
        set def
    }
}

# Device parameters. The generator's own check clamps a bad value and
# warns, so a value it would change is refused here.
proc kouri::device_check {gen params} {
    set defaults [::sky130::${gen}_defaults]
    set seen {}
    foreach {key value} $params {
        if {$key in $seen} {
            kouri::refuse "parameter '$key' is given twice (each parameter at most once)"
        }
        lappend seen $key
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            kouri::refuse "parameter '$key' is not one of $gen's\
                (known: [join [dict keys $defaults] {, }])"
        }
    }
    set checked [::sky130::${gen}_check [dict merge $defaults $params]]
    dict for {key value} $params {
        set kept [dict get $checked $key]
        if {[string is double -strict $value] && [string is double -strict $kept]} {
            set same [expr {$value == $kept}]
        } else {
            set same [expr {$value eq $kept}]
        }
        if {!$same} {
            kouri::refuse "parameter $key = $value is outside what the generator draws\
                (its check of $gen sets it to $kept)"
        }
    }
}

# ---- painting --------------------------------------------------------------

# Rectangle of any Magic layer type
proc kouri::rect {layer x1 y1 x2 y2} {
    kouri::guard rect {
        kouri::magic_type $layer
        foreach v {x1 y1 x2 y2} {
            set $v [kouri::coord "$layer $v" [set $v]]
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            kouri::refuse "$layer rectangle $x1 $y1 $x2 $y2 is empty or inside out (needs x1 < x2 and y1 < y2)"
        }
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

# Via stack from 'from' up to 'to'
proc kouri::via_stack {from to x1 y1 x2 y2} {
    variable metals
    variable cuts
    variable cutmin
    variable cutenc
    kouri::guard via_stack {
        set i [lsearch $metals [kouri::layer_check $from]]
        set j [lsearch $metals [kouri::layer_check $to]]
        if {$j <= $i} {
            kouri::refuse "a via stack goes upward, got $from to $to"
        }
        foreach v {x1 y1 x2 y2} {
            set $v [kouri::coord "via box $v" [set $v]]
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            kouri::refuse "via box $x1 $y1 $x2 $y2 is empty or inside out (needs x1 < x2 and y1 < y2)"
        }
        set cx1 [expr {$x1 + $cutenc}]
        set cy1 [expr {$y1 + $cutenc}]
        set cx2 [expr {$x2 - $cutenc}]
        set cy2 [expr {$y2 - $cutenc}]
        for {set k $i} {$k < $j} {incr k} {
            set cut [lindex $cuts $k]
            set least [dict get $cutmin $cut]
            if {$cx2 - $cx1 < $least - 1e-9 || $cy2 - $cy1 < $least - 1e-9} {
                kouri::refuse "via box $x1 $y1 $x2 $y2 is too small for $cut\
                    (needs [kouri::fmt [expr {$least + 2 * $cutenc}]] um a side)"
            }
        }

        for {set k $i} {$k <= $j} {incr k} {
            kouri::rect [lindex $metals $k] $x1 $y1 $x2 $y2
        }
        for {set k $i} {$k < $j} {incr k} {
            kouri::rect [lindex $cuts $k] $cx1 $cy1 $cx2 $cy2
        }
    }
}

# Straight strap of width w
proc kouri::strap {layer xa ya xb yb w} {
    variable metalmin
    kouri::guard strap {
        kouri::layer_check $layer
        set w [kouri::dim "$layer strap width" $w [dict get $metalmin $layer]]
        foreach v {xa ya xb yb} {
            set $v [kouri::coord "strap $v" [set $v]]
        }
        set h [expr {$w / 2.0}]
        if {$ya == $yb} {
            kouri::rect $layer [expr {min($xa, $xb)}] [expr {$ya - $h}] [expr {max($xa, $xb)}] [expr {$ya + $h}]
        } elseif {$xa == $xb} {
            kouri::rect $layer [expr {$xa - $h}] [expr {min($ya, $yb)}] [expr {$xa + $h}] [expr {max($ya, $yb)}]
        } else {
            kouri::refuse "a strap runs along x or along y, got ($xa, $ya) to ($xb, $yb)"
        }
    }
}

# ---- ports -----------------------------------------------------------------

# Labels of the edit cell itself
proc kouri::label_names {} {
    box values -1000000um -1000000um 1000000um 1000000um
    select clear
    select area labels
    set names [lmap l [lindex [what -list] 1] {
        if {[lindex $l 2] ne ""} continue
        lindex $l 0
    }]
    select clear
    return [lsort -unique $names]
}

# Metal under all of a label box. Magic's selection sees the paint of
# the edit cell and of the subcells shown expanded. A box of no width or
# height is probed one grid step to each side.
proc kouri::covered {layer x1 y1 x2 y2} {
    variable carriers
    variable grid
    if {$x1 == $x2} {
        set x1 [expr {$x1 - $grid}]
        set x2 [expr {$x2 + $grid}]
    }
    if {$y1 == $y2} {
        set y1 [expr {$y1 - $grid}]
        set y2 [expr {$y2 + $grid}]
    }
    set units [units]
    units internal
    box values [kouri::fmt $x1]um [kouri::fmt $y1]um [kouri::fmt $x2]um [kouri::fmt $y2]um
    select clear
    select area [join [dict get $carriers $layer] ,]
    set covered [expr {[select bbox] eq [box values]}]
    select clear
    units {*}$units
    return $covered
}

# Port label on metal
proc kouri::label_port {net layer x1 y1 x2 y2 {use signal}} {
    variable magicname
    kouri::guard label_port {
        kouri::name net $net
        kouri::layer_check $layer
        if {$use ni {signal power ground}} {
            kouri::refuse "port use '$use' is not signal, power or ground"
        }
        foreach v {x1 y1 x2 y2} {
            set $v [kouri::coord "port $v" [set $v]]
        }
        if {$x2 < $x1 || $y2 < $y1} {
            kouri::refuse "port box $x1 $y1 $x2 $y2 is inside out (needs x1 <= x2 and y1 <= y2)"
        }
        foreach other [kouri::label_names] {
            if {$other ne $net && [string equal -nocase $other $net]} {
                kouri::refuse "net '$net' differs only in case from the label '$other' of the edit cell\
                    (netgen and ngspice read names without case)"
            }
        }
        if {![kouri::covered $layer $x1 $y1 $x2 $y2]} {
            kouri::refuse "port $net at $x1 $y1 $x2 $y2 has no $layer under all of it\
                (Magic joins a port to the metal under its label)"
        }

        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c [dict get $magicname $layer]
        # 'select area' replaces the selection. Magic commands are called
        # unqualified here: Magic 8.3.629 does not take '::port make'.
        select area label
        port make
        port use $use
        port class inout
        select clear
    }
}

# ---- terminals -------------------------------------------------------------

# Rectangles of a net
proc kouri::terminal {terms net} {
    kouri::guard terminal {
        if {![dict exists $terms $net]} {
            set hint ""
            foreach other [dict keys $terms] {
                if {[string equal -nocase $other $net]} {
                    set hint " (names differ only in case from '$other')"
                }
            }
            kouri::refuse "unknown net '$net'$hint (the cell has: [join [dict keys $terms] {, }])"
        }
        dict get $terms $net
    }
}
