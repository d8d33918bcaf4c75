# ============================================================================
#  mim_cap.test -- the MiM capacitor array of kouri
# ============================================================================
#
# The unit's metal4 as kouri reads it against the generator's drawing, a
# small array's terminals and box against hand figures, Magic's DRC and
# extraction of small arrays with each shield, and every refusal of
# kouri::mim_cap made from a caller's cell, which must keep Magic's cell
# list, the window's cell, the box and the caller's paint as they were.
package require tcltest
namespace import -force tcltest::*
package require kouri

set km_dir [file normalize [file join $kt_out mim_cap]]
file delete -force $km_dir
file mkdir $km_dir

# ---- helpers ---------------------------------------------------------------

proc km_exists {cell} { expr {[cellname list exists $cell] ne "0"} }

# Delete cells drawn by a test, from the caller's cell
proc km_drop {args} {
    load km_caller
    foreach cell $args {
        if {[km_exists $cell]} { cellname delete $cell }
    }
}

# The caller's cell: a met1 square with the port CALLER
proc km_setup {} {
    if {![km_exists km_caller]} {
        cellname create km_caller
        load km_caller
        box values 0um 0um 3um 3um
        paint m1
        box values 0um 0um 3um 0.5um
        label CALLER c metal1
        select area label
        port make
        select clear
    }
    load km_caller
}

# Paint, labels and box of the caller's cell
proc km_content {} {
    set units [units]
    units internal
    box values -1000000um -1000000um 1000000um 1000000um
    select clear
    select area *
    set content [list [what -list] [select bbox]]
    select clear
    units {*}$units
    return $content
}

# A call from the caller's cell: {code message cells window box content},
# the last four 1 when unchanged
proc km_call {script} {
    load km_caller
    set content [km_content]
    box values 1um 1um 2um 2um
    set cells [lsort [cellname list allcells]]
    set box [box values]
    set code [catch {uplevel #0 $script} message]
    set same_cells [expr {[lsort [cellname list allcells]] eq $cells}]
    set same_window [expr {[cellname list window] eq "km_caller"}]
    set same_box [expr {[box values] eq $box}]
    load km_caller
    set same_content [expr {[km_content] eq $content}]
    return [list $code $message $same_cells $same_window $same_box $same_content]
}

# Bounding box in um of one Magic type in the window's cell, inside a box
proc km_bbox {type x1 y1 x2 y2} {
    set units [units]
    units microns
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $type
    set b [lmap v [select bbox] { kouri::fmt $v }]
    select clear
    units {*}$units
    return $b
}

# Magic's DRC count of the window's cell, full rules
proc km_drc {} {
    set style [drc list style]
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    drc style $style
    select clear
    return $count
}

# The cell extracted flat into the suite's folder: device lines and ports
proc km_extract {cell} {
    global km_dir
    load $cell
    flatten km_flat_$cell
    load km_flat_$cell
    set here [pwd]
    cd $km_dir
    try {
        extract all
        ext2spice lvs
        ext2spice -o [file join $km_dir $cell.spice]
    } finally {
        cd $here
    }
    load km_caller
    cellname delete km_flat_$cell
    set f [open [file join $km_dir $cell.spice] r]
    set text [read $f]
    close $f
    set ports [lindex [regexp -inline -line {^\.subckt \S+ (.*)$} $text] 1]
    set devices [regexp -all -inline -line {^X\S+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 .*$} $text]
    return [list $ports [lsort -unique [lmap d $devices { lrange $d 1 end }]] [llength $devices]]
}

km_setup

# ---- 1 the unit ------------------------------------------------------------

# The generator's unit at the middle of its cell; kouri's top plate and
# bottom contact, moved by half the cell, against the metal4 that Magic
# selects left and right of the gap between them
foreach {km_w km_l} {2 2 10 5 29.86 29.86 30 12.5} {
    test mim-1.[incr km_n] "unit of $km_w um x $km_l um: cell and metal4 as the generator draws them" -body {
        lassign [kouri::mim_unit $km_w $km_l] uw uh top bottom
        load km_caller
        set def [kouri::device sky130_fd_pr__cap_mim_m3_1 km_unit 0 0 w $km_w l $km_l]
        select cell km_unit
        delete
        load $def
        set hw [expr {$uw / 2.0}]
        set hh [expr {$uh / 2.0}]
        set gap [expr {$km_w + 0.6 - $hw}]
        set got [list [km_bbox metal3 -$hw -$hh $hw $hh] \
            [km_bbox metal4 -$hw -$hh $gap $hh] [km_bbox metal4 $gap -$hh $hw $hh]]
        load km_caller
        set want [list [list -$hw -$hh $hw $hh] \
            [lmap {x y} $top { list [kouri::fmt [expr {$x - $hw}]] [kouri::fmt [expr {$y - $hh}]] }] \
            [lmap {x y} $bottom { list [kouri::fmt [expr {$x - $hw}]] [kouri::fmt [expr {$y - $hh}]] }]]
        set want [list [lmap v [lindex $want 0] { kouri::fmt $v }] [join [lindex $want 1]] [join [lindex $want 2]]]
        expr {$got eq $want ? "same" : "generator $got, kouri $want"}
    } -result same
}
test mim-1.10 {the unit's side limits are the generator's own} {
    set d [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    list [dict get $d wmin] [dict get $d lmin] [dict get $d wmax] [dict get $d lmax] $kouri::mim_side
} {2.00 2.00 30.0 30.0 {2 30}}

# ---- 2 an array ------------------------------------------------------------

# 2 rows x 3 columns of 10 um x 8 um units, gap 1.2, ring 0.5 at gap 1:
# cell 11.86 x 8.4, pitch 13.06 x 9.6; array 2 x 13.06 + 11.86 = 37.98
# by 9.6 + 8.4 = 18. Lower bus from y 1.5 to 3.5, array from x 1.5,
# y 4.0; upper bus from 22.5 to 24.5; ring's outer box 40.98 x 26.
test mim-2.1 {terminals of a 2 x 3 array} -body {
    set t [kouri::mim_cap km_a21 -rows 2 -cols 3 -w 10 -l 8 -nets {TOP BOT} -tie VSS]
    km_drop km_a21
    list [dict keys $t] [kouri::terminal $t TOP] [kouri::terminal $t BOT] [lindex [kouri::terminal $t VSS] end]
} -result {{TOP BOT VSS} {{m4 1.500 22.500 39.480 24.500}} {{m4 1.500 1.500 39.480 3.500}} {m2 0.000 0.000 40.980 26.000}}
test mim-2.2 {the cell's box in Magic, the ring's outer box, and its ports} -body {
    kouri::mim_cap km_a22 -rows 2 -cols 3 -w 10 -l 8 -nets {TOP BOT} -tie VSS
    load km_a22
    select top cell
    set units [units]
    units microns
    set box [lmap v [box values] { kouri::fmt $v }]
    units {*}$units
    select clear
    box values -1000000um -1000000um 1000000um 1000000um
    select area labels
    set labels [lsort [lmap l [lindex [what -list] 1] { lrange $l 0 1 }]]
    select clear
    km_drop km_a22
    list $box $labels
} -result {{0.000 0.000 40.980 26.000} {{BOT metal4} {TOP metal4} {VSS metal1}}}
test mim-2.3 {one unit, and the shield's layer in the tie's terminals} -body {
    set r {}
    foreach s {m1 m2 none} {
        set t [kouri::mim_cap km_a23_$s -rows 1 -cols 1 -w 2 -l 2 -shield $s]
        km_drop km_a23_$s
        lappend r [lsort -unique [lmap x [kouri::terminal $t VSS] { lindex $x 0 }]]
    }
    set r
} -result {{li m1} {li m1 m2} {li m1}}

# ---- 3 DRC and extraction --------------------------------------------------

foreach km_s {m2 m1 none} {
    test mim-3.1.$km_s "a 2 x 2 array of 5 um units, shield $km_s: no DRC error, four units between the plates" -body {
        kouri::mim_cap km_d_$km_s -rows 2 -cols 2 -w 5 -l 5 -nets {TOP BOT} -tie VSS -shield $km_s
        load km_d_$km_s
        set drc [km_drc]
        set ext [km_extract km_d_$km_s]
        km_drop km_d_$km_s
        list $drc {*}$ext
    } -result {0 {TOP BOT VSS} {{TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=5}} 4}
}
test mim-3.2 {units at the least gap and at both side limits: no DRC error} -body {
    kouri::mim_cap km_d32 -rows 2 -cols 1 -w 30 -l 2 -gap 1.14 -ring_width 0.42 -ring_gap 0
    load km_d32
    set drc [km_drc]
    km_drop km_d32
    set drc
} -result 0

# ---- 4 refusals ------------------------------------------------------------

test mim-4.1 {a side one step under 2 um} -body {
    km_call {kouri::mim_cap km_r -w 1.99}
} -result {1 {kouri::mim_cap: -w = 1.99 um is below its least value of 2 um (the generator's smallest cap_mim_m3_1 side)} 1 1 1 1}
test mim-4.2 {a side one step over 30 um} -body {
    km_call {kouri::mim_cap km_r -l 30.01}
} -result {1 {kouri::mim_cap: -l = 30.01 um is above its greatest value of 30 um (the generator's largest cap_mim_m3_1 side)} 1 1 1 1}
test mim-4.3 {a side on the 5 nm grid but off the 0.01 um step} -body {
    km_call {kouri::mim_cap km_r -w 29.865}
} -result {1 {kouri::mim_cap: -w = 29.865 um is off the 0.01 um step (the generator centres the plate on its origin, so half of each side must lie on the 5 nm grid)} 1 1 1 1}
test mim-4.4 {a side off the 5 nm grid} -body {
    km_call {kouri::mim_cap km_r -l 10.002}
} -result {1 {kouri::mim_cap: -l = 10.002 um is off the 5 nm grid of sky130} 1 1 1 1}
test mim-4.5 {a negative side} -body {
    km_call {kouri::mim_cap km_r -w -10}
} -result {1 {kouri::mim_cap: -w = -10 um is negative (a size is zero or more)} 1 1 1 1}
test mim-4.6 {a side that is no number} -body {
    km_call {kouri::mim_cap km_r -l 10um}
} -result {1 {kouri::mim_cap: -l must be a number in um, got '10um'} 1 1 1 1}
test mim-4.7 {a gap one step under 1.14 um} -body {
    km_call {kouri::mim_cap km_r -gap 1.135}
} -result {1 {kouri::mim_cap: -gap = 1.135 um is below its least value of 1.14 um (a plate is 0.2 um inside its unit cell, and capm.11 keeps the metal3 of another unit 1.34 um from it)} 1 1 1 1}
test mim-4.8 {zero rows} -body {
    km_call {kouri::mim_cap km_r -rows 0}
} -result {1 {kouri::mim_cap: -rows = 0 is below its least value of 1 (an array has at least one unit a side)} 1 1 1 1}
test mim-4.9 {columns that are no whole number} -body {
    km_call {kouri::mim_cap km_r -cols 1.5}
} -result {1 {kouri::mim_cap: -cols must be a whole number, got '1.5'} 1 1 1 1}
test mim-4.10 {one plate net} -body {
    km_call {kouri::mim_cap km_r -nets TOP}
} -result {1 {kouri::mim_cap: -nets must name the top and the bottom plate's nets, got 'TOP'} 1 1 1 1}
test mim-4.11 {plate nets that differ only in case} -body {
    km_call {kouri::mim_cap km_r -nets {TOP top}}
} -result {1 {kouri::mim_cap: -nets top 'TOP' and -nets bottom 'top' differ only in case (netgen and ngspice read names without case, so they would be one net)} 1 1 1 1}
test mim-4.12 {the same, in the other order} -body {
    km_call {kouri::mim_cap km_r -nets {top TOP}}
} -result {1 {kouri::mim_cap: -nets top 'top' and -nets bottom 'TOP' differ only in case (netgen and ngspice read names without case, so they would be one net)} 1 1 1 1}
test mim-4.13 {the tie on the bottom plate's net} -body {
    km_call {kouri::mim_cap km_r -nets {TOP BOTTOM} -tie BOTTOM}
} -result {1 {kouri::mim_cap: -nets bottom 'BOTTOM' and -tie 'BOTTOM' are the same net (they must differ)} 1 1 1 1}
test mim-4.14 {a plate net that is not a name} -body {
    km_call {kouri::mim_cap km_r -nets {1TOP BOTTOM}}
} -result {1 {kouri::mim_cap: -nets '1TOP' is not a name (a letter, then letters, digits or _)} 1 1 1 1}
test mim-4.15 {a shield layer kouri does not draw} -body {
    km_call {kouri::mim_cap km_r -shield m3}
} -result {1 {kouri::mim_cap: -shield 'm3' is not a shield layer (known: m1, m2, none)} 1 1 1 1}
test mim-4.16 {a ring one step narrower than 0.42 um} -body {
    km_call {kouri::mim_cap km_r -ring_width 0.415}
} -result {1 {kouri::mim_cap: -ring_width = 0.415 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)} 1 1 1 1}
test mim-4.17 {a negative ring gap} -body {
    km_call {kouri::mim_cap km_r -ring_gap -0.005}
} -result {1 {kouri::mim_cap: -ring_gap = -0.005 um is negative (a size is zero or more)} 1 1 1 1}
test mim-4.18 {an unknown option} -body {
    km_call {kouri::mim_cap km_r -units 18}
} -result {1 {kouri::mim_cap: unknown option '-units' (known: -rows, -cols, -w, -l, -gap, -nets, -tie, -shield, -ring_width, -ring_gap)} 1 1 1 1}
test mim-4.19 {an option given twice} -body {
    km_call {kouri::mim_cap km_r -w 10 -w 10}
} -result {1 {kouri::mim_cap: option '-w' is given twice (each option at most once)} 1 1 1 1}
test mim-4.20 {an option without its value} -body {
    km_call {kouri::mim_cap km_r -rows 2 -cols}
} -result {1 {kouri::mim_cap: options come in pairs of -name value, got '-rows 2 -cols'} 1 1 1 1}
test mim-4.21 {a cell named like a kit cell} -body {
    km_call {kouri::mim_cap sky130_fd_pr__cap_mim_m3_1}
} -result {1 {kouri::mim_cap: cell 'sky130_fd_pr__cap_mim_m3_1' is named like a kit cell (names that start with sky130_ are the kit's)} 1 1 1 1}
test mim-4.22 {a cell that exists} -body {
    km_call {kouri::mim_cap km_caller}
} -result {1 {kouri::mim_cap: cell 'km_caller' exists already (a new cell takes a name not in Magic's cell list)} 1 1 1 1}
test mim-4.23 {a cell that differs only in case from one that exists} -body {
    km_call {kouri::mim_cap KM_Caller}
} -result {1 {kouri::mim_cap: cell 'KM_Caller' differs only in case from the cell 'km_caller' (netgen and ngspice read names without case)} 1 1 1 1}
test mim-4.24 {sides of 2 and 30 um and the least gap draw} -body {
    set r [km_call {kouri::mim_cap km_r424 -rows 1 -cols 2 -w 2 -l 30 -gap 1.14}]
    set t [lindex $r 1]
    km_drop km_r424
    list [lindex $r 0] [dict keys $t] {*}[lrange $r 3 end]
} -result {0 {TOP BOTTOM VSS} 1 1 1}

# ---- 5 kc_mim --------------------------------------------------------------

# Cc's entry of the sizes file {w l units}, the units in the array nearest
# a square with rows at least columns (today 18 units of 29.86 um, 6 x 3).
# Each cell is w + 1.86 by l + 0.4 at a pitch of 1.2 more; the ring (0.5)
# and its gap (1) add 3 um each way, the buses (2) and their space (0.5)
# 5 um more in height. Today: 2 x 32.92 + 31.72 + 3 = 100.56 by
# 5 x 31.46 + 30.26 + 5 + 3 = 195.56.
test mim-5.1 {cells/kc_mim.tcl draws Cc's units from the sizes file} -body {
    source [file join $kt_root cells kc_bandgap_spice.tcl]
    lassign [dict get [bgspice::read_sizes [file join $kt_root cells kc_bandgap.sizes.tcl]] mim Cc] w l n
    set cols 1
    for {set c 1} {$c * $c <= $n} {incr c} { if {$n % $c == 0} { set cols $c } }
    set rows [expr {$n / $cols}]
    set want_box [list 0.000 0.000 \
        [kouri::fmt [expr {($cols - 1) * ($w + 3.06) + $w + 1.86 + 3}]] \
        [kouri::fmt [expr {($rows - 1) * ($l + 1.6) + $l + 0.4 + 8}]]]

    apply {{path} { source $path }} [file join $kt_root cells kc_mim.tcl]
    load kc_mim
    set units [lsort -dictionary [cellname list childinst kc_mim]]
    set defs [lsort -unique [lmap i $units { instance list celldef $i }]]
    set p [cellname property [lindex $defs 0] parameters]
    select top cell
    set u [units]
    units microns
    set box [lmap v [box values] { kouri::fmt $v }]
    units {*}$u
    select clear
    km_drop kc_mim
    list [expr {[llength $units] == $n}] [lindex $units end] [llength $defs] \
        [expr {[dict get $p w] == $w && [dict get $p l] == $l}] [expr {$box eq $want_box}] \
        [list $rows $cols $box]
} -result {1 C_5_2 1 1 1 {6 3 {0.000 0.000 100.560 195.560}}}
