# ============================================================================
#  mos_array.tcl -- rows of matched MOS units with dummies and ring
# ============================================================================

namespace eval kouri {
    variable defaults
    dict set defaults mos_array {
        type pfet w 1 l 0.5 pattern {ABBA} devices {A {D1 G S} B {D2 G S}}
        sizes {} dummies 1 tie {} ring_width 0.5 ring_gap 1.0
    }
    # Letter of a dummy unit in a pattern
    variable mos_dummy D
    # Generator of each type, the ring around it and the tie's default
    variable mos_types {
        nfet {gen sky130_fd_pr__nfet_01v8 ring ptap tie VSS}
        pfet {gen sky130_fd_pr__pfet_01v8 ring ntap tie VDD}
    }
    # Geometry of the straps, um
    variable mos_unit_gap  0.3    ;# unit box to unit box
    # The generator's parameters of every unit: one finger, no ring of
    # its own, the gate contact on top alone (a bottom one would meet
    # the drain and source stubs)
    variable mos_params {nf 1 guard 0 topc 1 botc 0}
    variable mos_tap       0.42   ;# body tap strip between two units
    variable mos_tap_gap   0.5    ;# diffusion to a tap strip
    variable mos_stub      0.4    ;# met1 stub width, a via1 box
    variable mos_stub_gap  0.2    ;# stub to stub of two units
    variable mos_track     0.4    ;# met2 track width
    variable mos_track_gap 0.3    ;# track to track
    variable mos_margin    0.3    ;# track stack to a channel's edges
    variable mos_channel   1.0    ;# least channel between two rows
    variable mos_spine     0.8    ;# met3 spine width
    variable mos_spine_gap 0.4    ;# spine to spine
    variable mos_spine_ring 0.5   ;# innermost spine to the ring
    variable mos_implant   0.125  ;# ring implant past the tap
    variable mos_nwell     0.18   ;# n-well past the n+ ring tap
}

# ---- checks ----------------------------------------------------------------

# Options of mos_array, defaults filled in; adds the generator (gen), the
# ring kind (ring), the rows with their dummies (rows) and the size of
# every unit (unit: {r c} -> {letter k w l}, k counted from 1 in the
# pattern's order, rows lowest first, left to right)
proc kouri::mos_args {arglist} {
    variable defaults
    variable mos_dummy
    variable mos_types
    variable mos_params
    variable ringmin
    variable ringwhy
    kouri::in_proc mos_array {
        set o [kouri::options mos_array [dict get $defaults mos_array] $arglist]
        dict with o {}

        # Unit
        if {![dict exists $mos_types $type]} {
            kouri::refuse "-type = '$type' is not a type that mos_array draws (nfet or pfet)"
        }
        set gen  [dict get $mos_types $type gen]
        set ring [dict get $mos_types $type ring]
        if {$tie eq ""} {
            set tie [dict get $mos_types $type tie]
        }
        set w [kouri::dim -w $w 0.42 "the kit's least MOS width"]
        set l [kouri::dim -l $l 0.15 "the kit's least MOS length"]
        kouri::device_check $gen [list w $w l $l {*}$mos_params]

        # Devices
        if {![string is list $devices] || [llength $devices] % 2 || [llength $devices] == 0} {
            kouri::refuse "-devices must be pairs of a letter and {drain gate source} nets, got '$devices'"
        }
        set names [list [list -tie [kouri::name -tie $tie]]]
        set letters {}
        set sides [dict create $tie tie]
        foreach {letter nets} $devices {
            if {![regexp {^[A-Z]$} $letter]} {
                kouri::refuse "-devices key '$letter' is not one capital letter"
            }
            if {$letter eq $mos_dummy} {
                kouri::refuse "-devices key '$letter' is the letter of a dummy unit"
            }
            if {$letter in $letters} {
                kouri::refuse "-devices names the device $letter twice"
            }
            lappend letters $letter
            if {![string is list $nets] || [llength $nets] != 3} {
                kouri::refuse "device $letter must have three nets {drain gate source}, got '$nets'"
            }
            foreach what {drain gate source} net $nets {
                kouri::name "device $letter $what net" $net
                lappend names [list "device $letter $what net" $net]
                # Gate nets run above the rows and channel nets below
                set side [expr {$what eq "gate" ? "gate" : "channel"}]
                if {$net eq $tie} continue
                if {[dict exists $sides $net] && [dict get $sides $net] ne $side} {
                    kouri::refuse "net '$net' is a gate net and a drain or source net: mos_array\
                        joins gates above the rows and drains and sources below them, and joins\
                        the two sides on the tie net alone"
                }
                dict set sides $net $side
            }
            lassign $nets drain gate source
            if {[string equal -nocase $drain $source]} {
                kouri::refuse "device $letter has its drain and source on '$drain', one net"
            }
        }
        kouri::names_distinct $names

        # Pattern
        set dummies [kouri::count -dummies $dummies 0]
        set rows [kouri::pattern_rows $pattern $letters $mos_dummy $dummies device -devices]

        # Units and their own sizes
        set unit [dict create]
        set count [dict create]
        set r 0
        foreach row $rows {
            set c 0
            foreach ch [split $row ""] {
                set k 0
                if {$ch ne $mos_dummy} {
                    dict incr count $ch
                    set k [dict get $count $ch]
                }
                dict set unit [list $r $c] [list $ch $k $w $l]
                incr c
            }
            incr r
        }
        if {![string is list $sizes]} {
            kouri::refuse "-sizes must be a list of {letter unit w|l value}, got '$sizes'"
        }
        set done {}
        foreach s $sizes {
            if {![string is list $s] || [llength $s] != 4} {
                kouri::refuse "-sizes entry '$s' is not {letter unit w|l value}"
            }
            lassign $s letter k key value
            if {$letter ni $letters} {
                kouri::refuse "-sizes entry '$s' names '$letter', which is no device of -devices"
            }
            kouri::count "-sizes unit of $letter" $k 1
            if {$k > [dict get $count $letter]} {
                kouri::refuse "-sizes entry '$s': device $letter has [dict get $count $letter] units"
            }
            if {$key ni {w l}} {
                kouri::refuse "-sizes entry '$s': '$key' is not w or l"
            }
            if {[list $letter $k $key] in $done} {
                kouri::refuse "-sizes sets $key of unit $k of $letter twice"
            }
            lappend done [list $letter $k $key]
            set value [kouri::dim "-sizes $key of unit $k of $letter" $value \
                [expr {$key eq "w" ? 0.42 : 0.15}] "the kit's least MOS [expr {$key eq "w" ? "width" : "length"}]"]
            dict for {rc u} $unit {
                lassign $u ch kk uw ul
                if {$ch eq $letter && $kk == $k} {
                    set uw_new [expr {$key eq "w" ? $value : $uw}]
                    set ul_new [expr {$key eq "l" ? $value : $ul}]
                    kouri::device_check $gen [list w $uw_new l $ul_new {*}$mos_params]
                    dict set unit $rc [list $ch $kk $uw_new $ul_new]
                }
            }
        }
        kouri::dim -ring_width $ring_width [dict get $ringmin [expr {$ring eq "ptap" ? "ptap" : "ntap"}]] \
            [dict get $ringwhy width]
        kouri::dim -ring_gap $ring_gap 0.3 "the units' diffusion to the ring's tap, 0.27 um at least (difftap.3), with margin"

        dict set o tie $tie
        dict set o w $w
        dict set o l $l
        dict set o gen $gen
        dict set o ring $ring
        dict set o rows $rows
        dict set o unit $unit
        dict set o letters $letters
        set o
    }
}

# ---- unit geometry ---------------------------------------------------------

# Geometry of a generated unit cell, um from its origin: box, the source
# (left) and drain (right) met1 columns, and the gate contact's met1
proc kouri::mos_unit {def type} {
    set parent [cellname list window]
    load $def
    select top cell
    set units [units]
    units internal
    set box [box values]
    lassign $box x1 y1 x2 y2
    set diff [expr {$type eq "pfet" ? "pdiffusion" : "ndiffusion"}]
    select clear
    select area $diff
    set d [select bbox]
    lassign $d dx1 dy1 dx2 dy2
    set xm [expr {($x1 + $x2) / 2}]
    set found {}
    foreach part [list [list $x1 $y1 $xm $dy2] [list $xm $y1 $x2 $dy2] [list $x1 $dy2 $x2 $y2]] {
        box values {*}$part
        select clear
        select area metal1
        lappend found [select bbox]
    }
    select clear
    units {*}$units
    load $parent
    foreach f $found what {source drain gate} {
        if {[llength $f] != 4} {
            error "the unit $def has no met1 $what contact"
        }
    }
    return [dict create box [kouri::mos_um $box] diff [kouri::mos_um $d] source [kouri::mos_um [lindex $found 0]] \
        drain [kouri::mos_um [lindex $found 1]] gate [kouri::mos_um [lindex $found 2]]]
}

# Internal units to um
proc kouri::mos_um {b} {
    lmap v $b {expr {$v * $kouri::grid}}
}

# ---- drawing ---------------------------------------------------------------

proc kouri::mos_draw {o} {
    variable mos_dummy
    variable mos_unit_gap
    variable mos_stub
    variable mos_stub_gap
    variable mos_track
    variable mos_track_gap
    variable mos_margin
    variable mos_channel
    variable mos_spine
    variable mos_spine_gap
    variable mos_spine_ring
    variable mos_implant
    variable mos_nwell
    variable mos_params
    variable mos_tap
    variable mos_tap_gap
    variable ringkind
    variable ringinset
    dict with o {}
    set nrows [llength $rows]
    set ncols [string length [lindex $rows 0]]
    set half [expr {$mos_stub / 2.0}]

    # Each size generated once and read, placed at the origin for now
    set geo [dict create]
    set cell_of [dict create]
    dict for {rc u} $unit {
        lassign $u ch k uw ul
        set size [list $uw $ul]
        if {![dict exists $geo $size]} {
            set inst M_[dict size $geo]_probe
            set def [kouri::device $gen $inst 0 0 w $uw l $ul {*}$mos_params]
            dict set geo $size [kouri::mos_unit $def $type]
            select cell $inst
            delete
            select clear
        }
    }

    # Pitch: the widest box and the stubs of two neighbours
    set pitch 0
    dict for {size g} $geo {
        lassign [dict get $g box] bx1 by1 bx2 by2
        set sc [expr {([lindex [dict get $g source] 0] + [lindex [dict get $g source] 2]) / 2.0}]
        set dc [expr {([lindex [dict get $g drain] 0] + [lindex [dict get $g drain] 2]) / 2.0}]
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        set pitch [expr {max($pitch, $bx2 - $bx1 + $mos_unit_gap, $dc - $sc + $mos_stub + $mos_stub_gap,
            $dx2 - $dx1 + 2 * $mos_tap_gap + $mos_tap)}]
    }
    set dleft  [tcl::mathfunc::min {*}[lmap g [dict values $geo] {lindex [dict get $g diff] 0}]]
    set dright [tcl::mathfunc::max {*}[lmap g [dict values $geo] {lindex [dict get $g diff] 2}]]
    set pitch [expr {ceil($pitch / $kouri::grid - 1e-6) * $kouri::grid}]
    set xleft [tcl::mathfunc::min {*}[lmap g [dict values $geo] {lindex [dict get $g box] 0}]]
    set xright [tcl::mathfunc::max {*}[lmap g [dict values $geo] {lindex [dict get $g box] 2}]]

    # Pins: {channel net col x1 x2 kind}, channel 2r below row r and
    # 2r + 1 above it; kind sd or gate
    set pins {}
    set nets_of [dict create]
    dict for {rc u} $unit {
        lassign $rc r c
        lassign $u ch k uw ul
        set g [dict get $geo [list $uw $ul]]
        if {$ch eq $mos_dummy} {
            set dn $tie; set gn $tie; set sn $tie
        } else {
            lassign [dict get $devices $ch] dn gn sn
        }
        foreach {part net kind ch_off} [list source $sn sd 0 drain $dn sd 0 gate $gn gate 1] {
            lassign [dict get $g $part] a unused b
            set xc [expr {($a + $b) / 2.0}]
            lappend pins [list [expr {2 * $r + $ch_off}] $net $c [expr {$xc - $half}] [expr {$xc + $half}] $part $uw $ul]
        }
    }

    # Port nets, each on a met3 spine left or right of the ring
    set middle [expr {($ncols - 1) / 2.0}]
    set spines {left {} right {}}
    set portcols [dict create]
    foreach p $pins {
        lassign $p chn net c
        if {$net ne $tie} {
            dict lappend portcols $net $c
        }
    }
    foreach net [lsort [dict keys $portcols]] {
        set cols [dict get $portcols $net]
        set mean [expr {[tcl::mathop::+ {*}$cols] / double([llength $cols])}]
        dict lappend spines [expr {$mean <= $middle ? "left" : "right"}] $net
    }
    set sp [expr {$mos_spine + $mos_spine_gap}]
    set extra [expr {$ring eq "ntap" ? $mos_nwell : 0}]
    set side_left  [expr {$mos_implant + $extra}]
    set nleft [llength [dict get $spines left]]
    if {$nleft} {
        set side_left [expr {$nleft * $sp - $mos_spine_gap + $mos_spine_ring + $extra}]
    }
    set ring_x1 $side_left
    set ux0 [expr {$ring_x1 + $ring_width + $ring_gap - $xleft}]
    set ring_x2 [expr {$ux0 + ($ncols - 1) * $pitch + $xright + $ring_gap + $ring_width}]
    set spine_box [dict create]
    set i 0
    foreach net [dict get $spines left] {
        set x2 [expr {$ring_x1 - $extra - $mos_spine_ring - $i * $sp}]
        dict set spine_box $net [list [expr {$x2 - $mos_spine}] $x2]
        incr i
    }
    set i 0
    foreach net [dict get $spines right] {
        set x1 [expr {$ring_x2 + $extra + $mos_spine_ring + $i * $sp}]
        dict set spine_box $net [list $x1 [expr {$x1 + $mos_spine}]]
        incr i
    }

    # Tracks: one for each net in each channel, gate nets first above a
    # row so that its gate stubs never cross the next row's
    set tracks [dict create]
    for {set chn 0} {$chn < 2 * $nrows} {incr chn} {
        set order {}
        foreach p $pins {
            lassign $p pc net
            if {$pc == $chn && $net ni $order} {
                lappend order $net
            }
        }
        dict set tracks $chn [lsort $order]
    }
    # Channels 2r + 1 and 2r + 2 are one space: gate tracks of row r,
    # then the drain and source tracks of row r + 1
    set tp [expr {$mos_track + $mos_track_gap}]
    set space_n {}
    for {set s 0} {$s <= $nrows} {incr s} {
        set n 0
        if {$s > 0} { incr n [llength [dict get $tracks [expr {2 * $s - 1}]]] }
        if {$s < $nrows} { incr n [llength [dict get $tracks [expr {2 * $s}]]] }
        lappend space_n $n
    }

    # Rows, y: boxes of each row's units
    set y1 [expr {$mos_implant + $extra + $ring_width}]
    set track_y [dict create]
    set row_y {}
    set y $y1
    for {set s 0} {$s <= $nrows} {incr s} {
        set n [lindex $space_n $s]
        set h [expr {$n * $tp - $mos_track_gap + 2 * $mos_margin}]
        set least [expr {$s == 0 || $s == $nrows ? $ring_gap : $mos_channel}]
        set h [expr {max($least, $h)}]
        set ty [expr {$y + $mos_margin}]
        if {$s > 0} {
            foreach net [dict get $tracks [expr {2 * $s - 1}]] {
                dict set track_y [list [expr {2 * $s - 1}] $net] $ty
                set ty [expr {$ty + $tp}]
            }
        }
        if {$s < $nrows} {
            foreach net [dict get $tracks [expr {2 * $s}]] {
                dict set track_y [list [expr {2 * $s}] $net] $ty
                set ty [expr {$ty + $tp}]
            }
        }
        set y [expr {$y + $h}]
        if {$s == $nrows} break
        # Row s: its lowest box edge on y
        set lo {}
        set hi {}
        for {set c 0} {$c < $ncols} {incr c} {
            lassign [dict get $unit [list $s $c]] ch k uw ul
            lassign [dict get $geo [list $uw $ul] box] bx1 by1 bx2 by2
            lappend lo $by1
            lappend hi $by2
        }
        set oy [kouri::snap [expr {$y - [tcl::mathfunc::min {*}$lo]}]]
        lappend row_y $oy
        set y [expr {$oy + [tcl::mathfunc::max {*}$hi]}]
    }
    set y2 $y
    set inner [list [expr {$ring_x1 + $ring_width}] $y1 [expr {$ring_x2 - $ring_width}] $y2]

    # Units
    set n 0
    dict for {rc u} $unit {
        lassign $rc r c
        lassign $u ch k uw ul
        set name [expr {$ch eq $mos_dummy ? "DUMMY_${r}_$c" : "M${ch}_$k"}]
        kouri::device $gen $name [kouri::snap [expr {$ux0 + $c * $pitch}]] [lindex $row_y $r] \
            w $uw l $ul {*}$mos_params
    }

    # Guard ring, the n-well filling it for PMOS
    set terms [dict create]
    set ringterms [kouri::ring_draw $ring $inner $ring_width $tie 1]

    # Body tap strips between neighbouring columns, from the ring's bottom
    # side to its top: no diffusion lies more than 15 um from a tap (LU.2,
    # LU.3), which the ring alone cannot hold for long units
    set tap_type  [dict get $ringkind $ring tap]
    set cont_type [dict get $ringkind $ring cont]
    for {set c 0} {$c < $ncols - 1} {incr c} {
        set xc [expr {$ux0 + $c * $pitch + ($dright + $pitch + $dleft) / 2.0}]
        set tx1 [kouri::snap [expr {$xc - $mos_tap / 2.0}]]
        set tx2 [kouri::snap [expr {$tx1 + $mos_tap}]]
        kouri::mos_box $tap_type $tx1 $y1 $tx2 $y2
        kouri::mos_box li $tx1 $y1 $tx2 $y2
        kouri::mos_box $cont_type [expr {$tx1 + $ringinset}] [expr {$y1 - $ringinset}] \
            [expr {$tx2 - $ringinset}] [expr {$y2 + $ringinset}]
    }

    # Stubs from each contact to its track
    foreach p $pins {
        lassign $p chn net c a b part uw ul
        set r [expr {$chn / 2}]
        set ox [expr {$ux0 + $c * $pitch}]
        set oy [lindex $row_y $r]
        lassign [dict get $geo [list $uw $ul] $part] px1 py1 px2 py2
        set ty1 [dict get $track_y [list $chn $net]]
        set ty2 [expr {$ty1 + $mos_track}]
        set sx1 [expr {$ox + $a}]
        set sx2 [expr {$ox + $b}]
        if {$part eq "gate"} {
            kouri::mos_box m1 $sx1 [expr {$oy + $py1}] $sx2 $ty2
        } else {
            kouri::mos_box m1 $sx1 $ty1 $sx2 [expr {$oy + $py1 + $mos_stub}]
        }
        kouri::mos_via m1 m2 $sx1 $ty1 $sx2 $ty2
    }

    # Tracks: the tie net's from ring side to ring side, a port's from its
    # pins to its spine
    dict for {key ty1} $track_y {
        lassign $key chn net
        set ty2 [expr {$ty1 + $mos_track}]
        set xs {}
        foreach p $pins {
            lassign $p pc pn c a b
            if {$pc == $chn && $pn eq $net} {
                set ox [expr {$ux0 + $c * $pitch}]
                lappend xs [expr {$ox + $a}] [expr {$ox + $b}]
            }
        }
        if {$net eq $tie} {
            kouri::mos_box m2 $ring_x1 $ty1 $ring_x2 $ty2
            kouri::mos_via m1 m2 $ring_x1 $ty1 [expr {$ring_x1 + $ring_width}] $ty2
            kouri::mos_via m1 m2 [expr {$ring_x2 - $ring_width}] $ty1 $ring_x2 $ty2
            continue
        }
        lassign [dict get $spine_box $net] sa sb
        set x1 [tcl::mathfunc::min {*}$xs $sa]
        set x2 [tcl::mathfunc::max {*}$xs $sb]
        kouri::mos_box m2 $x1 $ty1 $x2 $ty2
        kouri::mos_via m2 m3 $sa $ty1 $sb $ty2
    }

    # Spines and ports
    set bottom [expr {$y1 - $ring_width - $extra}]
    set top [expr {$y2 + $ring_width + $extra}]
    foreach net [concat [dict get $spines left] [dict get $spines right]] {
        lassign [dict get $spine_box $net] a b
        set b4 [lmap v [list $a $bottom $b $top] {kouri::snap $v}]
        kouri::rect m3 {*}$b4
        kouri::term_add terms $net m3 {*}$b4
        kouri::label_port $net m3 {*}$b4
    }
    dict set terms $tie [dict get $ringterms $tie]
    lassign [lindex [dict get $terms $tie] 0] layer x1 y1 x2 y2
    kouri::label_port $tie m1 $x1 $y1 $x2 $y2 [expr {$ring eq "ptap" ? "ground" : "power"}]
    return $terms
}

proc kouri::mos_box {layer x1 y1 x2 y2} {
    kouri::rect $layer [kouri::snap $x1] [kouri::snap $y1] [kouri::snap $x2] [kouri::snap $y2]
}

proc kouri::mos_via {from to x1 y1 x2 y2} {
    kouri::via_stack $from $to [kouri::snap $x1] [kouri::snap $y1] [kouri::snap $x2] [kouri::snap $y2]
}

# ---- public procs ----------------------------------------------------------

proc kouri::mos_array {cell args} {
    kouri::guard mos_array {
        kouri::cell_name_check $cell
        set o [kouri::mos_args $args]
        kouri::new_cell $cell {
            kouri::mos_draw $o
        }
    }
}
