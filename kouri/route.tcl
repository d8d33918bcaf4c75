# kouri routing helpers: rectangles, via stacks, straps and port labels,
# painted into Magic's edit cell. Dimensions in um on the 5 nm grid.

namespace eval kouri {
    # Routing layers from the bottom, and the contact type that joins each
    # one to the next (Magic's sky130A names).
    variable metals   {li m1 m2 m3 m4 m5}
    variable cuts     {mcon via1 via2 via3 via4}
    # Least width of each contact area as Magic draws it (cut plus its
    # enclosure), um.
    variable cutmin   {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    # Metal enclosure of a contact area on each side, um (kept generous so
    # that every direction passes).
    variable cutenc   0.06
    # Least metal width, um.
    variable metalmin {li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
    # Magic layer names that labels and terminals use.
    variable magicname {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
}

proc kouri::layer_check {layer} {
    variable metals
    if {$layer ni $metals} {
        error "kouri: unknown routing layer '$layer' (known: [join $metals {, }])"
    }
    return $layer
}

# Paint one rectangle of any Magic layer type.
proc kouri::rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {
        set $v [kouri::coord "$layer $v" [set $v]]
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "kouri: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from routing layer 'from' up to 'to' over the box; each metal
# is painted over the whole box, each contact area inset by the enclosure.
proc kouri::via_stack {from to x1 y1 x2 y2} {
    variable metals
    variable cuts
    variable cutmin
    variable cutenc
    set i [lsearch $metals [kouri::layer_check $from]]
    set j [lsearch $metals [kouri::layer_check $to]]
    if {$j <= $i} {
        error "kouri: via stack must go upward, got $from to $to"
    }
    for {set k $i} {$k <= $j} {incr k} {
        kouri::rect [lindex $metals $k] $x1 $y1 $x2 $y2
    }
    for {set k $i} {$k < $j} {incr k} {
        set cut [lindex $cuts $k]
        set cx1 [expr {$x1 + $cutenc}]; set cy1 [expr {$y1 + $cutenc}]
        set cx2 [expr {$x2 - $cutenc}]; set cy2 [expr {$y2 - $cutenc}]
        set least [dict get $cutmin $cut]
        if {$cx2 - $cx1 < $least - 1e-9 || $cy2 - $cy1 < $least - 1e-9} {
            error "kouri: box $x1 $y1 $x2 $y2 is too small for $cut (needs [expr {$least + 2 * $cutenc}] um a side)"
        }
        kouri::rect $cut $cx1 $cy1 $cx2 $cy2
    }
}

# A straight strap of a routing layer, centred on the line from (xa, ya)
# to (xb, yb), which must be horizontal or vertical; width w.
proc kouri::strap {layer xa ya xb yb w} {
    variable metalmin
    kouri::layer_check $layer
    kouri::dim "$layer strap width" $w [dict get $metalmin $layer]
    set h [expr {$w / 2.0}]
    if {[kouri::steps ya $ya] == [kouri::steps yb $yb]} {
        set x1 [expr {min($xa, $xb)}]; set x2 [expr {max($xa, $xb)}]
        kouri::rect $layer $x1 [expr {$ya - $h}] $x2 [expr {$ya + $h}]
    } elseif {[kouri::steps xa $xa] == [kouri::steps xb $xb]} {
        set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
        kouri::rect $layer [expr {$xa - $h}] $y1 [expr {$xa + $h}] $y2
    } else {
        error "kouri: a strap runs along x or along y, got ($xa, $ya) to ($xb, $yb)"
    }
}

# Label net 'net' on routing layer 'layer' over the box, as a port of the
# edit cell. The metal must be there already.
proc kouri::label_port {net layer x1 y1 x2 y2 {use signal}} {
    variable magicname
    kouri::name net $net
    kouri::layer_check $layer
    if {$use ni {signal power ground}} {
        error "kouri: port use '$use' is not signal, power or ground"
    }
    foreach v {x1 y1 x2 y2} {
        set $v [kouri::coord "port $v" [set $v]]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c [dict get $magicname $layer]
    # 'select area' replaces the selection. Magic commands are called
    # unqualified here: Magic 8.3.629 does not take '::port make'.
    select area label
    port make
    port use $use
    port class inout
}

# Rectangles of 'net' in a terminal dict; an unknown net is an error.
proc kouri::terminal {terms net} {
    if {![dict exists $terms $net]} {
        error "kouri: unknown net '$net' (the cell has: [join [dict keys $terms] {, }])"
    }
    return [dict get $terms $net]
}

# Make a new cell 'name', draw it with 'body' (a script run in the
# caller's frame), save nothing. If the body fails, the cell is deleted
# and the error goes on, so no half-drawn cell is left behind.
proc kouri::new_cell {name body} {
    kouri::name cell $name
    if {[cellname list exists $name] ne "0"} {
        error "kouri: cell '$name' exists already"
    }
    set prev [cellname list self]
    cellname create $name
    load $name
    if {[catch {uplevel 1 $body} result opts]} {
        if {$prev ne "" && [cellname list exists $prev] ne "0"} {
            load $prev
        } else {
            cellname create kouri_scratch
            load kouri_scratch
        }
        cellname delete $name
        return -options $opts $result
    }
    return $result
}

# Place a device from Magic's sky130 generator (magic::gencell) as
# instance 'inst' of the edit cell, with the device's own origin at (x, y)
# um; params are the generator's, as name value pairs. Returns the name of
# the device's cell.
proc kouri::device {gen inst x y args} {
    kouri::name instance $inst
    set x [kouri::coord "device x" $x]
    set y [kouri::coord "device y" $y]
    if {[llength $args] % 2} {
        error "kouri: device parameters come in pairs, got '$args'"
    }
    set parent [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    set def [instance list celldef $inst]
    # The generator puts the lower left of the device cell's box at the
    # cursor box; read that box in the device's own coordinates.
    load $def
    select top cell
    lassign [box values] bx1 by1
    load $parent
    select cell $inst
    set gx [expr {$x + $bx1 * $kouri::grid}]
    set gy [expr {$y + $by1 * $kouri::grid}]
    move to [kouri::fmt $gx]um [kouri::fmt $gy]um
    select clear
    return $def
}
