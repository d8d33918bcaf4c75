# ============================================================================
#  res_string.tcl -- interdigitated res_xhigh_po strings with end dummies
# ============================================================================

namespace eval kouri {
    variable defaults
    dict set defaults res_string {
        w 2.85 l 10 pattern {BABBAB} strings {A {A1 A2} B {B1 B2}}
        dummies 1 tie VSS ring_width 0.5 ring_gap 1.0
    }
    # Widths of the kit's xhigh_po devices whose end pads take two strap
    # contacts side by side; the pads of 0.35 and 0.69 um units are too
    # narrow for that
    variable res_widths {1.41 1p41 2.85 2p85 5.73 5p73}
    # Letter of a dummy unit in a pattern
    variable res_dummy D
    # Geometry of the straps, um
    variable res_spacing    0.48   ;# unit to unit, the generator's own
    variable res_stub_gap   0.4    ;# between the two stubs of one pad
    variable res_stub_min   0.4    ;# least stub width, a via1 box
    variable res_track      0.8    ;# met2 track width
    variable res_track_gap  0.3    ;# track to track
    variable res_margin     0.3    ;# track stack to a channel's edges
    variable res_channel    1.0    ;# least channel between two rows
    variable res_spine      0.8    ;# met3 spine width
    variable res_spine_gap  0.4    ;# spine to spine
    variable res_spine_ring 0.5    ;# innermost spine to the ring
    variable res_gap_min    0.48   ;# least ring gap, poly.9
    variable res_implant    0.125  ;# ring implant past the tap
}

# ---- checks ----------------------------------------------------------------

# Options of res_string, defaults filled in; adds the generator's name
# (gen), the rows with their dummies (rows) and each string's trail
proc kouri::res_args {arglist} {
    variable defaults
    variable res_widths
    variable res_dummy
    variable ringmin
    variable ringwhy
    variable res_gap_min
    kouri::in_proc res_string {
        set o [kouri::options res_string [dict get $defaults res_string] $arglist]
        dict with o {}

        # Unit
        set gen ""
        foreach {width tag} $res_widths {
            if {[string is double -strict $w] && abs($w - $width) < 1e-9} {
                set gen sky130_fd_pr__res_xhigh_po_$tag
                set w $width
            }
        }
        if {$gen eq ""} {
            kouri::refuse "-w = $w um is not a width that res_string draws\
                (1.41, 2.85 or 5.73 um: the end pads of the kit's 0.35 and 0.69 um units\
                cannot take two strap contacts side by side)"
        }
        set l [kouri::dim -l $l 0.5 "the generator's least xhigh_po length"]
        kouri::device_check $gen [list l $l guard 0]

        # Strings
        if {![string is list $strings] || [llength $strings] % 2 || [llength $strings] == 0} {
            kouri::refuse "-strings must be pairs of a letter and {from to} nets, got '$strings'"
        }
        set names [list [list -tie [kouri::name -tie $tie]]]
        set letters {}
        foreach {letter ends} $strings {
            if {![regexp {^[A-Z]$} $letter]} {
                kouri::refuse "-strings key '$letter' is not one capital letter"
            }
            if {$letter eq $res_dummy} {
                kouri::refuse "-strings key '$letter' is the letter of a dummy unit"
            }
            if {$letter in $letters} {
                kouri::refuse "-strings names the string $letter twice"
            }
            lappend letters $letter
            if {![string is list $ends] || [llength $ends] != 2} {
                kouri::refuse "string $letter must have two end nets {from to}, got '$ends'"
            }
            lassign $ends from to
            kouri::name "string $letter from-net" $from
            kouri::name "string $letter to-net" $to
            if {[string equal -nocase $from $to]} {
                kouri::refuse "string $letter runs from '$from' to '$to', one net (its ends must differ)"
            }
            lappend names [list "string $letter from-net" $from] [list "string $letter to-net" $to]
        }
        # Shared nets are taps; names may not differ in case alone
        kouri::names_distinct $names

        # Pattern
        set dummies [kouri::count -dummies $dummies 0]
        set rows [kouri::pattern_rows $pattern $letters $res_dummy $dummies string -strings]
        kouri::dim -ring_width $ring_width [dict get $ringmin ptap] [dict get $ringwhy width]
        kouri::dim -ring_gap $ring_gap $res_gap_min "a poly resistor 0.48 um from diffusion, the ring's tap, poly.9"

        # Series order of each string
        set trails [dict create]
        foreach letter $letters {
            dict set trails $letter [kouri::res_walk $letter $rows]
        }
        dict set o w $w
        dict set o l $l
        dict set o gen $gen
        dict set o rows $rows
        dict set o trails $trails
        set o
    }
}

# ---- series order ----------------------------------------------------------
# Unit (r, c) joins channel r below its row to channel r + 1 above it, and
# each strap joins two unit ends within one channel. A string is then a
# trail through its units in the multigraph of channels: it exists when
# the rows it uses are contiguous and at most two channels meet an odd
# number of its units (Euler). The trail goes to the nearest unit that
# leaves the rest connected (Fleury), so straps stay short.

# Trail of string 'letter' through rows of a pattern, dummies included:
# a list of {r c entry}, entry bottom or top
proc kouri::res_trail {letter rows} {
    kouri::in_proc res_trail {
        if {![regexp {^[A-Z]$} $letter]} {
            kouri::refuse "string '$letter' is not one capital letter"
        }
        if {![string is list $rows] || [llength $rows] == 0} {
            kouri::refuse "rows must be a list of words of capital letters, got '$rows'"
        }
        foreach row $rows {
            if {![regexp {^[A-Z]+$} $row] || [string length $row] != [string length [lindex $rows 0]]} {
                kouri::refuse "rows '$rows' are not words of capital letters of one length"
            }
        }
        if {![string match *$letter* [join $rows ""]]} {
            kouri::refuse "string $letter has no unit in rows '$rows'"
        }
        kouri::res_walk $letter $rows
    }
}

proc kouri::res_walk {letter rows} {
    set units {}
    set r 0
    foreach row $rows {
        set c 0
        foreach ch [split $row ""] {
            if {$ch eq $letter} {
                lappend units [list $r $c]
            }
            incr c
        }
        incr r
    }
    set degree [dict create]
    set used_rows {}
    foreach u $units {
        lassign $u r c
        dict incr degree $r
        dict incr degree [expr {$r + 1}]
        if {$r ni $used_rows} {
            lappend used_rows $r
        }
    }
    set used_rows [lsort -integer $used_rows]
    if {[lindex $used_rows end] - [lindex $used_rows 0] + 1 != [llength $used_rows]} {
        kouri::refuse "string $letter has units in rows [join $used_rows {, }] with an empty row\
            between them (its straps join neighbouring rows only)"
    }
    set odd {}
    foreach ch [lsort -integer [dict keys $degree]] {
        if {[dict get $degree $ch] % 2} {
            lappend odd $ch
        }
    }
    if {[llength $odd] > 2} {
        set counts [lmap r $used_rows {llength [lsearch -all -index 0 $units $r]}]
        kouri::refuse "string $letter has [join $counts {, }] units in rows [join $used_rows {, }]:\
            [llength $odd] row boundaries meet an odd number of them, and a series string\
            can start and end at two at most (give each row an even count but for one run of rows)"
    }
    set channel [expr {[llength $odd] ? [lindex $odd 0] : [lindex $used_rows 0]}]
    set at -1
    set left [dict create]
    for {set i 0} {$i < [llength $units]} {incr i} {
        dict set left $i 1
    }
    set trail {}
    while {[dict size $left]} {
        set choices {}
        foreach i [dict keys $left] {
            lassign [lindex $units $i] r c
            if {$r == $channel || $r + 1 == $channel} {
                lappend choices [list [expr {abs($c - $at)}] $c $i]
            }
        }
        # Nearest first, then leftmost (lsort is stable)
        set choices [lsort -integer -index 0 [lsort -integer -index 1 $choices]]
        set pick [lindex $choices 0 2]
        if {[llength $choices] > 1} {
            foreach choice $choices {
                if {![kouri::res_bridge $units $left [lindex $choice 2] $channel]} {
                    set pick [lindex $choice 2]
                    break
                }
            }
        }
        lassign [lindex $units $pick] r c
        dict unset left $pick
        if {$r == $channel} {
            lappend trail [list $r $c bottom]
            set channel [expr {$r + 1}]
        } else {
            lappend trail [list $r $c top]
            set channel $r
        }
        set at $c
    }
    return $trail
}

# Whether unit i is a bridge among the units left: without it, its far
# channel no longer reaches 'from'
proc kouri::res_bridge {units left i from} {
    lassign [lindex $units $i] r c
    set to [expr {$r == $from ? $r + 1 : $r}]
    set reached [list $to]
    set queue [list $to]
    while {[llength $queue]} {
        set queue [lassign $queue ch]
        foreach j [dict keys $left] {
            if {$j == $i} continue
            lassign [lindex $units $j] rj cj
            foreach {a b} [list $rj [expr {$rj + 1}] [expr {$rj + 1}] $rj] {
                if {$a == $ch && $b ni $reached} {
                    lappend reached $b
                    lappend queue $b
                }
            }
        }
    }
    expr {$from ni $reached}
}

# ---- nets ------------------------------------------------------------------

# Nets of the array: a dict net -> {kind pins}, kind tie, port or link; a
# pin is {channel col end}, end top or bottom of unit (channel - 1, col)
# or (channel, col). A link is named LETTER:K, which no port can be.
proc kouri::res_nets {o} {
    variable res_dummy
    set nets [dict create]
    set tie [dict get $o tie]
    set r 0
    foreach row [dict get $o rows] {
        set c 0
        foreach ch [split $row ""] {
            if {$ch eq $res_dummy} {
                kouri::res_pin nets tie $tie [list $r $c bottom]
                kouri::res_pin nets tie $tie [list [expr {$r + 1}] $c top]
            }
            incr c
        }
        incr r
    }
    dict for {letter trail} [dict get $o trails] {
        lassign [dict get $o strings $letter] from to
        set net $from
        set k 0
        foreach step $trail {
            lassign $step r c entry
            if {$entry eq "bottom"} {
                set in  [list $r $c bottom]
                set out [list [expr {$r + 1}] $c top]
            } else {
                set in  [list [expr {$r + 1}] $c top]
                set out [list $r $c bottom]
            }
            kouri::res_pin nets [kouri::res_kind $net $tie $k] $net $in
            incr k
            set net [expr {$k == [llength $trail] ? $to : "$letter:$k"}]
            kouri::res_pin nets [kouri::res_kind $net $tie $k [llength $trail]] $net $out
        }
    }
    return $nets
}

# Kind of the net after k units of a string of n: its end nets are ports
# or the tie net, the nets between its units are links
proc kouri::res_kind {net tie k {n 0}} {
    if {$k > 0 && $k != $n} {
        return link
    }
    expr {$net eq $tie ? "tie" : "port"}
}

proc kouri::res_pin {netsVar kind net pin} {
    upvar 1 $netsVar nets
    if {![dict exists $nets $net]} {
        dict set nets $net [dict create kind $kind pins {}]
    }
    dict with nets $net {
        lappend pins $pin
    }
}

# ---- drawing ---------------------------------------------------------------

proc kouri::res_draw {o} {
    variable res_spacing
    variable res_stub_gap
    variable res_stub_min
    variable res_track
    variable res_track_gap
    variable res_margin
    variable res_channel
    variable res_spine
    variable res_spine_gap
    variable res_spine_ring
    variable res_implant
    dict with o {}
    set nrows [llength $rows]
    set ncols [string length [lindex $rows 0]]

    # The unit, generated once and read: its box and its top end pad, from
    # the box's lower left
    box values 0 0 0 0
    magic::gencell sky130::$gen R_0_0 l $l guard 0
    set def [instance list celldef R_0_0]
    lassign [kouri::res_unit $def] uw uh pad
    lassign $pad px1 py1 px2 py2
    set pitch [expr {$uw + $res_spacing}]
    set padw [expr {$px2 - $px1}]
    set sw [expr {floor(($padw - $res_stub_gap) / 2.0 / $kouri::grid) * $kouri::grid}]
    if {$sw < $res_stub_min - 1e-9} {
        error "the unit's end pad is [kouri::fmt $padw] um wide, too narrow for two stubs"
    }

    # Nets, sides and spines
    set nets [kouri::res_nets $o]
    set middle [expr {($ncols - 1) / 2.0}]
    set spines {left {} right {}}
    foreach net [lsort [dict keys $nets]] {
        if {[dict get $nets $net kind] ne "port"} continue
        set cols [lmap p [dict get $nets $net pins] {lindex $p 1}]
        set mean [expr {[tcl::mathop::+ {*}$cols] / double([llength $cols])}]
        dict lappend spines [expr {$mean <= $middle ? "left" : "right"}] $net
    }
    set nleft  [llength [dict get $spines left]]
    set nright [llength [dict get $spines right]]
    set sp [expr {$res_spine + $res_spine_gap}]
    set side_left  [expr {$nleft  ? $nleft  * $sp - $res_spine_gap + $res_spine_ring : $res_implant}]
    set side_right [expr {$nright ? $nright * $sp - $res_spine_gap + $res_spine_ring : $res_implant}]

    # Columns, x: ring outer left, units, ring outer right
    set ring_x1 $side_left
    set ux0 [expr {$ring_x1 + $ring_width + $ring_gap}]
    set ring_x2 [expr {$ux0 + ($ncols - 1) * $pitch + $uw + $ring_gap + $ring_width}]
    set spine_box [dict create]
    set i 0
    foreach net [dict get $spines left] {
        set x2 [expr {$ring_x1 - $res_spine_ring - $i * $sp}]
        dict set spine_box $net [list [expr {$x2 - $res_spine}] $x2]
        incr i
    }
    set i 0
    foreach net [dict get $spines right] {
        set x1 [expr {$ring_x2 + $res_spine_ring + $i * $sp}]
        dict set spine_box $net [list $x1 [expr {$x1 + $res_spine}]]
        incr i
    }

    # Stubs: a top end's on the pad's left, a bottom end's on its right,
    # so that the two rows beside a channel never meet
    set stub [dict create]
    foreach {end a} [list top $px1 bottom [expr {$px2 - $sw}]] {
        dict set stub $end [list $a [expr {$a + $sw}]]
    }

    # Intervals of each channel: {x1 x2 net pins kind}
    set intervals [dict create]
    for {set ch 0} {$ch <= $nrows} {incr ch} {
        dict set intervals $ch {}
    }
    dict for {net data} $nets {
        set kind [dict get $data kind]
        set groups [dict create]
        foreach pin [dict get $data pins] {
            lassign $pin ch c end
            if {$kind eq "tie"} {
                set target [expr {$c <= $middle ? "left" : "right"}]
            } elseif {$kind eq "port"} {
                set target [expr {$net in [dict get $spines left] ? "left" : "right"}]
            } else {
                set target none
            }
            dict lappend groups [list $ch $target] $pin
        }
        dict for {key pins} $groups {
            lassign $key ch target
            set xs {}
            foreach pin $pins {
                lassign $pin ch c end
                lassign [dict get $stub $end] a b
                lappend xs [expr {$ux0 + $c * $pitch + $a}] [expr {$ux0 + $c * $pitch + $b}]
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            switch -- $kind/$target {
                tie/left   { set x1 $ring_x1 }
                tie/right  { set x2 $ring_x2 }
                port/left  { set x1 [lindex [dict get $spine_box $net] 0] }
                port/right { set x2 [lindex [dict get $spine_box $net] 1] }
            }
            dict lappend intervals $ch [list $x1 $x2 $net $pins $kind]
        }
    }

    # Tracks by the left-edge rule
    set tp [expr {$res_track + $res_track_gap}]
    set tracks [dict create]
    dict for {ch list} $intervals {
        set ends {}
        set placed {}
        foreach iv [lsort -real -index 0 [lsort -index 2 $list]] {
            lassign $iv x1 x2
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + $res_track_gap > $x1 - 1e-9} {
                incr t
            }
            if {$t == [llength $ends]} {
                lappend ends $x2
            } else {
                lset ends $t $x2
            }
            lappend placed [linsert $iv 0 $t]
        }
        dict set tracks $ch [list [llength $ends] $placed]
    }

    # Rows and channels, y: the ring's inner box from y1
    set y1 [expr {$res_implant + $ring_width}]
    set ny [expr {[lindex [dict get $tracks 0] 0] * $tp - $res_track_gap + 2 * $res_margin}]
    set row_y {}
    set channel_y [list [expr {$y1 + $res_margin}]]
    set y [expr {$y1 + max($ring_gap, $ny)}]
    for {set r 0} {$r < $nrows} {incr r} {
        lappend row_y $y
        set y [expr {$y + $uh}]
        set n [lindex [dict get $tracks [expr {$r + 1}]] 0]
        set h [expr {$n * $tp - $res_track_gap + 2 * $res_margin}]
        lappend channel_y [expr {$y + $res_margin}]
        if {$r < $nrows - 1} {
            set y [expr {$y + max($res_channel, $h)}]
        } else {
            set y [expr {$y + max($ring_gap, $h)}]
        }
    }
    set y2 $y
    set inner [list [expr {$ring_x1 + $ring_width}] $y1 [expr {$ring_x2 - $ring_width}] $y2]

    # Units
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            set ux [kouri::snap [expr {$ux0 + $c * $pitch}]]
            set uy [kouri::snap [lindex $row_y $r]]
            if {$r == 0 && $c == 0} {
                select cell R_0_0
                move to ${ux}um ${uy}um
                select clear
                continue
            }
            box values ${ux}um ${uy}um ${ux}um ${uy}um
            magic::gencell sky130::$gen R_${r}_$c l $l guard 0
        }
    }

    # Guard ring
    set terms [dict create]
    set ring [kouri::ring_draw ptap $inner $ring_width $tie 1]

    # Tracks, stubs and their vias
    dict for {ch data} $tracks {
        lassign $data count placed
        set base [lindex $channel_y $ch]
        foreach iv $placed {
            lassign $iv t x1 x2 net pins kind
            set ty1 [expr {$base + $t * $tp}]
            set ty2 [expr {$ty1 + $res_track}]
            kouri::res_box m2 $x1 $ty1 $x2 $ty2
            foreach pin $pins {
                lassign $pin ch c end
                lassign [dict get $stub $end] a b
                set sx1 [expr {$ux0 + $c * $pitch + $a}]
                set sx2 [expr {$ux0 + $c * $pitch + $b}]
                if {$end eq "top"} {
                    set pad_y [expr {[lindex $row_y [expr {$ch - 1}]] + ($py1 + $py2) / 2.0}]
                    kouri::res_box m1 $sx1 $pad_y $sx2 $ty2
                } else {
                    set pad_y [expr {[lindex $row_y $ch] + $uh - ($py1 + $py2) / 2.0}]
                    kouri::res_box m1 $sx1 $ty1 $sx2 $pad_y
                }
                kouri::res_via m1 m2 $sx1 $ty1 $sx2 $ty2
            }
            switch -- $kind {
                tie {
                    if {abs($x1 - $ring_x1) < 1e-9} {
                        kouri::res_via m1 m2 $ring_x1 $ty1 [expr {$ring_x1 + $ring_width}] $ty2
                    } else {
                        kouri::res_via m1 m2 [expr {$ring_x2 - $ring_width}] $ty1 $ring_x2 $ty2
                    }
                }
                port {
                    lassign [dict get $spine_box $net] a b
                    kouri::res_via m2 m3 $a $ty1 $b $ty2
                }
            }
        }
    }

    # Spines and ports
    set top [expr {$y2 + $ring_width}]
    foreach net [concat [dict get $spines left] [dict get $spines right]] {
        lassign [dict get $spine_box $net] a b
        set b4 [lmap v [list $a [expr {$y1 - $ring_width}] $b $top] {kouri::snap $v}]
        kouri::rect m3 {*}$b4
        kouri::term_add terms $net m3 {*}$b4
        kouri::label_port $net m3 {*}$b4
    }
    dict set terms $tie [dict get $ring $tie]
    lassign [lindex [dict get $terms $tie] 0] layer x1 y1 x2 y2
    kouri::label_port $tie m1 $x1 $y1 $x2 $y2 ground
    return $terms
}

# Box and top end pad of a unit cell, um from the box's lower left
proc kouri::res_unit {def} {
    set parent [cellname list window]
    load $def
    select top cell
    set units [units]
    units internal
    lassign [box values] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    box values $x1 $ym $x2 $y2
    select clear
    select area metal1
    set pad [select bbox]
    select clear
    units {*}$units
    load $parent
    if {[llength $pad] != 4} {
        error "the unit $def has no met1 end pad"
    }
    set g $kouri::grid
    lassign $pad a b c d
    return [list [expr {($x2 - $x1) * $g}] [expr {($y2 - $y1) * $g}] \
        [list [expr {($a - $x1) * $g}] [expr {($b - $y1) * $g}] [expr {($c - $x1) * $g}] [expr {($d - $y1) * $g}]]]
}

proc kouri::res_box {layer x1 y1 x2 y2} {
    kouri::rect $layer [kouri::snap $x1] [kouri::snap $y1] [kouri::snap $x2] [kouri::snap $y2]
}

proc kouri::res_via {from to x1 y1 x2 y2} {
    kouri::via_stack $from $to [kouri::snap $x1] [kouri::snap $y1] [kouri::snap $x2] [kouri::snap $y2]
}

# ---- public procs ----------------------------------------------------------

proc kouri::res_string {cell args} {
    kouri::guard res_string {
        kouri::cell_name_check $cell
        set o [kouri::res_args $args]
        kouri::new_cell $cell {
            kouri::res_draw $o
        }
    }
}
