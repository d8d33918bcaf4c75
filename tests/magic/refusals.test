# ============================================================================
#  refusals.test -- refused calls of kouri leave Magic as they found it
# ============================================================================
#
# Each call is made from the caller's cell kr_caller (a met1 square with
# the port CALLER) with a known cursor box. A refusal must stop with its
# message, and leave Magic's cell list, the window's cell, the box and the
# caller's own paint and labels as they were.
package require tcltest
namespace import -force tcltest::*
package require kouri

# ---- the caller ------------------------------------------------------------

proc kr_setup {} {
    foreach cell {kr_caller kr_child} {
        if {[cellname list exists $cell] ne "0"} {
            continue
        }
        cellname create $cell
        load $cell
        box values 0um 0um 3um 3um
        paint m1
    }
    load kr_caller
    if {[instance list celldef kr_child_0] eq ""} {
        box values 0 0 0 0
        getcell kr_child
        identify kr_child_0
        select clear
    }
    box values 0um 0um 3um 0.5um
    label CALLER c metal1
    select area label
    port make
    select clear
}

# Paint types, labels and box of the caller's cell
proc kr_content {} {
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

# Run a call from the caller's cell; returns {code message cells window
# box content}, the last four 1 when unchanged
proc kr_call {script} {
    load kr_caller
    set content [kr_content]
    box values 1um 1um 2um 2um
    set cells [lsort [cellname list allcells]]
    set box [box values]
    set code [catch {uplevel #0 $script} message]
    set same_cells [expr {[lsort [cellname list allcells]] eq $cells}]
    set same_window [expr {[cellname list window] eq "kr_caller"}]
    set same_box [expr {[box values] eq $box}]
    load kr_caller
    set same_content [expr {[kr_content] eq $content}]
    return [list $code $message $same_cells $same_window $same_box $same_content]
}

# Delete cells drawn by a test
proc kr_drop {args} {
    load kr_caller
    foreach cell $args {
        if {[cellname list exists $cell] ne "0"} {
            cellname delete $cell
        }
    }
}

kr_setup

# ---- 1 names that differ only in case --------------------------------------
test refuse-1.1 {two emitter nets that differ only in case} -body {
    kr_call {kouri::pnp_array kr_p11 -nets {E1 e1}}
} -result {1 {kouri::pnp_array: -nets name 1 'E1' and -nets name 2 'e1' differ only in case (netgen and ngspice read names without case, so they would be one net)} 1 1 1 1}
test refuse-1.2 {the same, in the other order} -body {
    kr_call {kouri::pnp_array kr_p12 -nets {e1 E1}}
} -result {1 {kouri::pnp_array: -nets name 1 'e1' and -nets name 2 'E1' differ only in case (netgen and ngspice read names without case, so they would be one net)} 1 1 1 1}
test refuse-1.3 {a tie net that differs only in case from an emitter net} -body {
    kr_call {kouri::pnp_array kr_p13 -nets {E1 VSS} -tie vss}
} -result {1 {kouri::pnp_array: -nets name 2 'VSS' and -tie 'vss' differ only in case (netgen and ngspice read names without case, so they would be one net)} 1 1 1 1}
test refuse-1.4 {a port label that differs only in case from a label of the cell} -body {
    kr_call {kouri::label_port caller m1 0 0 3 3}
} -result {1 {kouri::label_port: net 'caller' differs only in case from the label 'CALLER' of the edit cell (netgen and ngspice read names without case)} 1 1 1 1}

# ---- 2 an option given twice -----------------------------------------------
test refuse-2.1 {ptap_ring: -width twice} -body {
    kr_call {kouri::ptap_ring kr_r21 {0 0 5 5} -width 0.5 -width 0.6}
} -result {1 {kouri::ptap_ring: option '-width' is given twice (each option at most once)} 1 1 1 1}
test refuse-2.2 {nwell_ring: -net twice with the same value} -body {
    kr_call {kouri::nwell_ring kr_r22 {0 0 5 5} -net VDD -fill 1 -net VDD}
} -result {1 {kouri::nwell_ring: option '-net' is given twice (each option at most once)} 1 1 1 1}
test refuse-2.3 {pnp_array: -rows twice} -body {
    kr_call {kouri::pnp_array kr_p23 -rows 3 -cols 3 -rows 5}
} -result {1 {kouri::pnp_array: option '-rows' is given twice (each option at most once)} 1 1 1 1}
test refuse-2.4 {device: a parameter twice} -body {
    kr_call {kouri::device sky130_fd_pr__nfet_01v8 M9 0 0 w 1 l 0.15 w 2}
} -result {1 {kouri::device: parameter 'w' is given twice (each parameter at most once)} 1 1 1 1}

# ---- 3 a ring box too small, a ring too narrow -----------------------------
test refuse-3.1 {ptap_ring: an inner box one step narrower than 0.27 um} -body {
    kr_call {kouri::ptap_ring kr_r31 {0 0 0.265 5}}
} -result {1 {kouri::ptap_ring: inner box width = 0.265 um is below its least value of 0.27 um (the ring's facing taps are 0.27 um apart at least, difftap.3)} 1 1 1 1}
test refuse-3.2 {nwell_ring: an inner box one step lower than 0.27 um, the width in order} -body {
    kr_call {kouri::nwell_ring kr_r32 {0 0 5 0.265}}
} -result {1 {kouri::nwell_ring: inner box height = 0.265 um is below its least value of 0.27 um (the ring's facing taps are 0.27 um apart at least, difftap.3)} 1 1 1 1}
test refuse-3.3 {ptap_ring: an inner box of 0.625 um leaves an implant gap psdm.1 forbids} -body {
    kr_call {kouri::ptap_ring kr_r33 {0 0 0.625 5}}
} -result {1 {kouri::ptap_ring: inner box width = 0.625 um leaves a 0.375 um gap in the ring's p+ implant, which Magic's GDS output does not close (0.37 um at most) and psdm.1 forbids (0.38 um at least)} 1 1 1 1}
test refuse-3.4 {nwell_ring: the same gap in the n+ implant, on the height} -body {
    kr_call {kouri::nwell_ring kr_r34 {0 0 5 0.625}}
} -result {1 {kouri::nwell_ring: inner box height = 0.625 um leaves a 0.375 um gap in the ring's n+ implant, which Magic's GDS output does not close (0.37 um at most) and nsdm.1 forbids (0.38 um at least)} 1 1 1 1}
test refuse-3.5 {ptap_ring: inner boxes of 0.27, 0.62 and 0.63 um draw} -body {
    set t [list [catch {kouri::ptap_ring kr_r35a {0 0 0.27 5}}] [catch {kouri::ptap_ring kr_r35b {0 0 0.62 0.62}}] \
        [catch {kouri::ptap_ring kr_r35c {0 0 0.63 0.63}}]]
    kr_drop kr_r35a kr_r35b kr_r35c
    set t
} -result {0 0 0}
test refuse-3.6 {ptap_ring: a ring one step narrower than 0.42 um} -body {
    kr_call {kouri::ptap_ring kr_r36 {0 0 5 5} -width 0.415}
} -result {1 {kouri::ptap_ring: -width = 0.415 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)} 1 1 1 1}
test refuse-3.7 {nwell_ring: a filled ring one step narrower than 0.42 um} -body {
    kr_call {kouri::nwell_ring kr_r37 {0 0 5 5} -width 0.415}
} -result {1 {kouri::nwell_ring: -width = 0.415 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)} 1 1 1 1}
test refuse-3.8 {pnp_array: a guard ring one step narrower than 0.42 um} -body {
    kr_call {kouri::pnp_array kr_p38 -ring_width 0.415}
} -result {1 {kouri::pnp_array: -ring_width = 0.415 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)} 1 1 1 1}
test refuse-3.9 {pnp_array: a ring gap one step under 0.505 um} -body {
    kr_call {kouri::pnp_array kr_p39 -ring_gap 0.5}
} -result {1 {kouri::pnp_array: -ring_gap = 0.5 um is below its least value of 0.505 um (the ring's p+ implant reaches 0.125 um inside it and the units' implant reaches their edge, and psdm.1 wants 0.38 um between them)} 1 1 1 1}

# ---- 4 an open n-well too small --------------------------------------------
test refuse-4.1 {an open n-well ring around an inner box one step narrower than 1.63 um} -body {
    kr_call {kouri::nwell_ring kr_r41 {0 0 1.625 5} -fill 0}
} -result {1 {kouri::nwell_ring: inner box width = 1.625 um is below its least value of 1.63 um (the open n-well's hole, 0.36 um narrower than the inner box, is 1.27 um wide at least, nwell.2a)} 1 1 1 1}
test refuse-4.2 {the same on the height, the width in order} -body {
    kr_call {kouri::nwell_ring kr_r42 {0 0 5 1.625} -fill 0}
} -result {1 {kouri::nwell_ring: inner box height = 1.625 um is below its least value of 1.63 um (the open n-well's hole, 0.36 um narrower than the inner box, is 1.27 um wide at least, nwell.2a)} 1 1 1 1}
test refuse-4.3 {an open n-well ring one step narrower than 0.48 um} -body {
    kr_call {kouri::nwell_ring kr_r43 {0 0 5 5} -width 0.475 -fill 0}
} -result {1 {kouri::nwell_ring: -width = 0.475 um is below its least value of 0.48 um (an open n-well ring, 0.36 um wider than the tap, diff/tap.10, is 0.84 um wide at least, nwell.1)} 1 1 1 1}
test refuse-4.4 {an open n-well ring of 0.48 um around 1.63 um draws} -body {
    set t [catch {kouri::nwell_ring kr_r44 {0 0 1.63 1.63} -width 0.48 -fill 0} e]
    kr_drop kr_r44
    list $t [lsort -unique [lmap r [kouri::terminal $e VDD] {lindex $r 0}]]
} -result {0 {li m1}}

# ---- 5 a new cell named like a kit cell or an existing cell ----------------
test refuse-5.1 {ptap_ring: a cell named like a kit device} -body {
    kr_call {kouri::ptap_ring sky130_fd_pr__pnp_05v5_W3p40L3p40 {0 0 5 5}}
} -result {1 {kouri::ptap_ring: cell 'sky130_fd_pr__pnp_05v5_W3p40L3p40' is named like a kit cell (names that start with sky130_ are the kit's)} 1 1 1 1}
test refuse-5.2 {new_cell: the kit's prefix in capitals} -body {
    kr_call {kouri::new_cell SKY130_mine { kouri::rect m1 0 0 1 1 }}
} -result {1 {kouri::new_cell: cell 'SKY130_mine' is named like a kit cell (names that start with sky130_ are the kit's)} 1 1 1 1}
test refuse-5.3 {nwell_ring: a cell that exists} -body {
    kr_call {kouri::nwell_ring kr_caller {0 0 5 5}}
} -result {1 {kouri::nwell_ring: cell 'kr_caller' exists already (a new cell takes a name not in Magic's cell list)} 1 1 1 1}
test refuse-5.4 {pnp_array: a cell that differs only in case from one that exists} -body {
    kr_call {kouri::pnp_array KR_Caller}
} -result {1 {kouri::pnp_array: cell 'KR_Caller' differs only in case from the cell 'kr_caller' (netgen and ngspice read names without case)} 1 1 1 1}
test refuse-5.5 {new_cell: the name of the kit cell the PNP array places} -body {
    kouri::pnp_array kr_p55
    kr_drop kr_p55
    kr_call {kouri::new_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 {}}
} -result {1 {kouri::new_cell: cell 'sky130_fd_pr__rf_pnp_05v5_W3p40L3p40' is named like a kit cell (names that start with sky130_ are the kit's)} 1 1 1 1}

# ---- 6 an unknown layer ----------------------------------------------------
test refuse-6.1 {rect: a metal the kit does not have} -body {
    kr_call {kouri::rect m7 0 0 1 1}
} -result {1 {kouri::rect: layer 'm7' is not a layer type of Magic's sky130A technology ('tech layers' lists them)} 1 1 1 1}
test refuse-6.2 {rect: two layers in one name} -body {
    kr_call {kouri::rect m2,m3 0 0 1 1}
} -result {1 {kouri::rect: layer 'm2,m3' is not a layer type of Magic's sky130A technology ('tech layers' lists them)} 1 1 1 1}
test refuse-6.3 {via_stack: an unknown top layer} -body {
    kr_call {kouri::via_stack m1 met9 0 0 1 1}
} -result {1 {kouri::via_stack: layer 'met9' is not a routing layer (known: li, m1, m2, m3, m4, m5)} 1 1 1 1}
test refuse-6.4 {strap: a layer that is Magic's but not a routing layer} -body {
    kr_call {kouri::strap metal2 0 0 5 0 0.5}
} -result {1 {kouri::strap: layer 'metal2' is not a routing layer (known: li, m1, m2, m3, m4, m5)} 1 1 1 1}
test refuse-6.5 {label_port: an unknown layer} -body {
    kr_call {kouri::label_port CALLER m0 0 0 3 3}
} -result {1 {kouri::label_port: layer 'm0' is not a routing layer (known: li, m1, m2, m3, m4, m5)} 1 1 1 1}
test refuse-6.6 {via_stack: too small for its second cut paints nothing} -body {
    kr_call {kouri::via_stack m1 m3 5 5 5.395 5.395}
} -result {1 {kouri::via_stack: via box 5.000 5.000 5.395 5.395 is too small for via2 (needs 0.400 um a side)} 1 1 1 1}

# ---- 7 a port label with no metal under it ---------------------------------
test refuse-7.1 {a port on empty ground} -body {
    kr_call {kouri::label_port OUT m1 5 5 6 6}
} -result {1 {kouri::label_port: port OUT at 5.000 5.000 6.000 6.000 has no m1 under all of it (Magic joins a port to the metal under its label)} 1 1 1 1}
test refuse-7.2 {a port half off its metal} -body {
    kr_call {kouri::label_port OUT m1 2 2 4 2.5}
} -result {1 {kouri::label_port: port OUT at 2.000 2.000 4.000 2.500 has no m1 under all of it (Magic joins a port to the metal under its label)} 1 1 1 1}
test refuse-7.3 {a port on a point off the metal} -body {
    kr_call {kouri::label_port OUT m1 4 4 4 4}
} -result {1 {kouri::label_port: port OUT at 4.000 4.000 4.000 4.000 has no m1 under all of it (Magic joins a port to the metal under its label)} 1 1 1 1}
test refuse-7.4 {a port on metal of another layer} -body {
    kr_call {kouri::label_port OUT m2 1 1 2 2}
} -result {1 {kouri::label_port: port OUT at 1.000 1.000 2.000 2.000 has no m2 under all of it (Magic joins a port to the metal under its label)} 1 1 1 1}
test refuse-7.5 {ports on a point and on a box of the metal draw} -body {
    kouri::new_cell kr_r76 {
        kouri::rect m1 0 0 3 3
        kouri::label_port A m1 1.5 1.5 1.5 1.5
        kouri::label_port B m1 0 0 3 3
    }
    load kr_r76
    box values -1um -1um 4um 4um
    select area labels
    set labels [lindex [what -list] 1]
    select clear
    kr_drop kr_r76
    set labels
} -result {{A metal1 {}} {B metal1 {}}}

# ---- 8 a misspelt device parameter -----------------------------------------
test refuse-8.1 {device: a parameter the generator does not have} -body {
    set r [kr_call {kouri::device sky130_fd_pr__nfet_01v8 M9 0 0 w 2 nfing 2}]
    lreplace $r 1 1 [string match {kouri::device: parameter 'nfing' is not one of sky130_fd_pr__nfet_01v8's (known: w, l, m, nf, *)} [lindex $r 1]]
} -result {1 1 1 1 1 1}
test refuse-8.2 {device: a width the generator would clamp} -body {
    kr_call {kouri::device sky130_fd_pr__nfet_01v8 M9 0 0 w 0.415}
} -result {1 {kouri::device: parameter w = 0.415 is outside what the generator draws (its check of sky130_fd_pr__nfet_01v8 sets it to 0.42)} 1 1 1 1}
test refuse-8.3 {device: a device the generator does not have} -body {
    kr_call {kouri::device sky130_fd_pr__nfet_nokit M9 0 0}
} -result {1 {kouri::device: device 'sky130_fd_pr__nfet_nokit' is not a device of Magic's sky130 generator} 1 1 1 1}
test refuse-8.4 {pnp_array: a device it does not array} -body {
    kr_call {kouri::pnp_array kr_p85 -device sky130_fd_pr__pnp_05v5_W0p68L0p68}
} -result {1 {kouri::pnp_array: -device 'sky130_fd_pr__pnp_05v5_W0p68L0p68' is not a device that kouri arrays (known: sky130_fd_pr__pnp_05v5_W3p40L3p40)} 1 1 1 1}
test refuse-8.5 {device: an instance name the edit cell holds} -body {
    kr_call {kouri::device sky130_fd_pr__nfet_01v8 kr_child_0 0 0}
} -result {1 {kouri::device: instance 'kr_child_0' exists already in the edit cell (the generator would redraw it)} 1 1 1 1}
test refuse-8.6 {device: parameters that do not pair} -body {
    kr_call {kouri::device sky130_fd_pr__nfet_01v8 M9 0 0 w}
} -result {1 {kouri::device: device parameters come in pairs of name value, got 'w'} 1 1 1 1}

# ---- 9 unknown options, bad numbers, zero counts ---------------------------
test refuse-9.1 {ptap_ring: an unknown option} -body {
    kr_call {kouri::ptap_ring kr_r91 {0 0 5 5} -gap 1}
} -result {1 {kouri::ptap_ring: unknown option '-gap' (known: -width, -net)} 1 1 1 1}
test refuse-9.2 {nwell_ring: an option in the wrong case} -body {
    kr_call {kouri::nwell_ring kr_r92 {0 0 5 5} -Fill 0}
} -result {1 {kouri::nwell_ring: unknown option '-Fill' (known: -width, -net, -fill)} 1 1 1 1}
test refuse-9.3 {pnp_array: an option without its value} -body {
    kr_call {kouri::pnp_array kr_p93 -rows 3 -cols}
} -result {1 {kouri::pnp_array: options come in pairs of -name value, got '-rows 3 -cols'} 1 1 1 1}
test refuse-9.4 {ptap_ring: a width that is no number} -body {
    kr_call {kouri::ptap_ring kr_r94 {0 0 5 5} -width 0.5um}
} -result {1 {kouri::ptap_ring: -width must be a number in um, got '0.5um'} 1 1 1 1}
test refuse-9.5 {nwell_ring: an inner box with a word in it} -body {
    kr_call {kouri::nwell_ring kr_r95 {0 0 five 5}}
} -result {1 {kouri::nwell_ring: inner box x2 must be a number in um, got 'five'} 1 1 1 1}
test refuse-9.6 {ptap_ring: a garbled inner box} -body {
    kr_call [list kouri::ptap_ring kr_r96 "0 0 \{5 5"]
} -result [list 1 "kouri::ptap_ring: inner box must be \{x1 y1 x2 y2\} in um, got '0 0 \{5 5'" 1 1 1 1]
test refuse-9.7 {ptap_ring: a negative width} -body {
    kr_call {kouri::ptap_ring kr_r97 {0 0 5 5} -width -0.5}
} -result {1 {kouri::ptap_ring: -width = -0.5 um is negative (a size is zero or more)} 1 1 1 1}
test refuse-9.8 {pnp_array: a negative ring gap} -body {
    kr_call {kouri::pnp_array kr_p98 -ring_gap -0.6}
} -result {1 {kouri::pnp_array: -ring_gap = -0.6 um is negative (a size is zero or more)} 1 1 1 1}
test refuse-9.9 {pnp_array: zero rows} -body {
    kr_call {kouri::pnp_array kr_p99 -rows 0}
} -result {1 {kouri::pnp_array: -rows = 0 is below its least value of 1 (an array has at least one unit a side)} 1 1 1 1}
test refuse-9.10 {pnp_array: zero cols} -body {
    kr_call {kouri::pnp_array kr_p910 -rows 3 -cols 0}
} -result {1 {kouri::pnp_array: -cols = 0 is below its least value of 1 (an array has at least one unit a side)} 1 1 1 1}
test refuse-9.11 {pnp_array: rows that are no whole number} -body {
    kr_call {kouri::pnp_array kr_p911 -rows 2.5}
} -result {1 {kouri::pnp_array: -rows must be a whole number, got '2.5'} 1 1 1 1}
test refuse-9.12 {ptap_ring: an infinite width} -body {
    kr_call {kouri::ptap_ring kr_r912 {0 0 5 5} -width Inf}
} -result {1 {kouri::ptap_ring: -width = Inf um is not a number from -1e6 to 1e6 um (kouri's bound, well inside Magic's coordinates)} 1 1 1 1}
test refuse-9.13 {rect: a coordinate that is no number} -body {
    kr_call {kouri::rect m1 0 0 one 1}
} -result {1 {kouri::rect: m1 x2 must be a number in um, got 'one'} 1 1 1 1}
test refuse-9.14 {strap: a negative width} -body {
    kr_call {kouri::strap m1 0 5 5 5 -0.5}
} -result {1 {kouri::strap: m1 strap width = -0.5 um is negative (a size is zero or more)} 1 1 1 1}
test refuse-9.15 {pnp_array: a centre block of zero rows} -body {
    kr_call {kouri::pnp_array kr_p915 -centre {0 1}}
} -result {1 {kouri::pnp_array: -centre rows = 0 is below its least value of 1 (the centre block holds at least one unit)} 1 1 1 1}

# ---- 10 the caller's edit cell opened in place -----------------------------
test refuse-10.1 {a moved subcell opened in place is not closed by a new cell} -body {
    load kr_caller
    box values 10um 10um 10um 10um
    getcell kr_child
    identify kr_r101_child
    edit
    select clear
    box values 11um 11um 12um 12um
    set box [box values]
    set edit [box values -edit]
    set r [catch {kouri::ptap_ring kr_r101 {0 0 5 5}} e]
    set kept [list [expr {$box ne $edit}] [expr {[box values] eq $box}] [expr {[box values -edit] eq $edit}]]
    load kr_caller
    select cell kr_r101_child
    delete
    select clear
    list $r $e {*}$kept [cellname list exists kr_r101]
} -result {1 {kouri::ptap_ring: the edit cell is a subcell opened in place with Magic's 'edit', which this call would close and Magic cannot name to reopen (load the cell to draw in first)} 1 1 1 0}

# Magic's Tcl interface names no edit cell other than the window's, and
# an unmoved subcell changes no coordinates, so kouri cannot see it
test refuse-10.2 {an unmoved subcell opened in place stays the edit cell} -body {
    load kr_caller
    select cell kr_child_0
    edit
    select clear
    box values 20um 20um 21um 21um
    paint m3
    kouri::ptap_ring kr_r102 {0 0 5 5}
    box values 30um 30um 31um 31um
    paint m3
    # Paint goes to the edit cell: the subcell reaches 31 um if it still is
    load kr_child
    select top cell
    set units [units]
    units microns
    set size [box size]
    units {*}$units
    kr_drop kr_r102
    set size
} -cleanup {
    foreach kr_cell {kr_child kr_caller} {
        load $kr_cell
        box values 19um 19um 32um 32um
        erase m3
    }
    load kr_caller
} -result {31 31}
