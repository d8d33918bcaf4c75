# ============================================================================
#  res_string.test -- kouri::res_string: refusals, series order, terminals
# ============================================================================
#
# Refused calls are made from the caller's cell rs_caller with a known box,
# and must leave Magic's cell list, the window's cell and the box as they
# were. Drawn cells are short units (l = 2 um) to keep the suite quick.
package require tcltest
namespace import -force tcltest::*
package require kouri

proc rs_caller {} {
    if {[cellname list exists rs_caller] eq "0"} {
        cellname create rs_caller
    }
    load rs_caller
    box values 1um 1um 2um 2um
}

# A call from the caller's cell: {code errorcode message cells window box}
proc rs_call {script} {
    rs_caller
    set cells [lsort [cellname list allcells]]
    set box [box values]
    set code [catch {uplevel #0 $script} message options]
    set ec [expr {$code ? [dict get $options -errorcode] : ""}]
    list $code $ec $message [expr {[lsort [cellname list allcells]] eq $cells}] \
        [expr {[cellname list window] eq "rs_caller"}] [expr {[box values] eq $box}]
}

# Refusal with its message, all state kept
proc rs_refused {script} {
    lassign [rs_call $script] code ec message cells window box
    if {$code != 1 || $ec ne {KOURI REFUSED} || !$cells || !$window || !$box} {
        return [list $code $ec $message $cells $window $box]
    }
    return $message
}

# Instances of a cell, by their cell
proc rs_units {cell} {
    load $cell
    set n 0
    foreach inst [cellname list childinst $cell] {
        if {[string match sky130_fd_pr__res_xhigh_po_* [instance list celldef $inst]]} {
            incr n
        }
    }
    rs_caller
    return $n
}

set rs_args {-w 2.85 -l 2 -strings {A {A1 A2} B {B1 B2}}}

# ---- 1 refusals ------------------------------------------------------------
test res_string-1.1 {a 0.69 um unit is refused: its pad takes no two strap contacts} -body {
    rs_refused {kouri::res_string rs_11 -w 0.69 -l 2}
} -result {kouri::res_string: -w = 0.69 um is not a width that res_string draws (1.41, 2.85 or 5.73 um: the end pads of the kit's 0.35 and 0.69 um units cannot take two strap contacts side by side)}
test res_string-1.2 {a length one step under 0.5 um} -body {
    rs_refused {kouri::res_string rs_12 -l 0.495}
} -result {kouri::res_string: -l = 0.495 um is below its least value of 0.5 um (the generator's least xhigh_po length)}
test res_string-1.3 {a length off the grid} -body {
    rs_refused {kouri::res_string rs_13 -l 2.0025}
} -result {kouri::res_string: -l = 2.0025 um is off the 5 nm grid of sky130}
test res_string-1.4 {a pattern letter that names no string} -body {
    rs_refused {kouri::res_string rs_14 -l 2 -pattern {ABCA}}
} -result {kouri::res_string: -pattern row 'ABCA' holds 'C', which is no string of -strings (known: A, B; D is a dummy)}
test res_string-1.5 {rows of different lengths} -body {
    rs_refused {kouri::res_string rs_15 -l 2 -pattern {ABBA BAB}}
} -result {kouri::res_string: -pattern rows 'ABBA BAB' differ in length (every row holds as many units)}
test res_string-1.6 {a string with no unit} -body {
    rs_refused {kouri::res_string rs_16 -l 2 -pattern {AAAA}}
} -result {kouri::res_string: string B has no unit in -pattern}
test res_string-1.7 {a string from a net to itself} -body {
    rs_refused {kouri::res_string rs_17 -l 2 -strings {A {P P} B {B1 B2}}}
} -result {kouri::res_string: string A runs from 'P' to 'P', one net (its ends must differ)}
test res_string-1.8 {the dummy's letter as a string} -body {
    rs_refused {kouri::res_string rs_18 -l 2 -pattern {ADDA} -strings {A {A1 A2} D {D1 D2}}}
} -result {kouri::res_string: -strings key 'D' is the letter of a dummy unit}
test res_string-1.9 {a small letter as a string} -body {
    rs_refused {kouri::res_string rs_19 -l 2 -pattern {ABBA} -strings {a {A1 A2} B {B1 B2}}}
} -result {kouri::res_string: -strings key 'a' is not one capital letter}
test res_string-1.10 {two nets that differ only in case} -body {
    rs_refused {kouri::res_string rs_110 -l 2 -strings {A {P M} B {m VSS}}}
} -result {kouri::res_string: string B from-net 'm' and string A to-net 'M' differ only in case (netgen and ngspice read names without case, so they would be one net)}
test res_string-1.11 {a string end that differs only in case from the tie net} -body {
    rs_refused {kouri::res_string rs_111 -l 2 -strings {A {P vss} B {B1 B2}}}
} -result {kouri::res_string: string A to-net 'vss' and -tie 'VSS' differ only in case (netgen and ngspice read names without case, so they would be one net)}
test res_string-1.12 {a negative dummy count} -body {
    rs_refused {kouri::res_string rs_112 -l 2 -dummies -1}
} -result {kouri::res_string: -dummies = -1 is below its least value of 0}
test res_string-1.13 {a ring one step narrower than 0.42 um} -body {
    rs_refused {kouri::res_string rs_113 -l 2 -ring_width 0.415}
} -result {kouri::res_string: -ring_width = 0.415 um is below its least value of 0.42 um (a 0.17 um tap contact, licon.1, with 0.125 um of tap on each side, licon.7)}
test res_string-1.14 {a ring gap one step under 0.48 um} -body {
    rs_refused {kouri::res_string rs_114 -l 2 -ring_gap 0.475}
} -result {kouri::res_string: -ring_gap = 0.475 um is below its least value of 0.48 um (a poly resistor 0.48 um from diffusion, the ring's tap, poly.9)}
test res_string-1.15 {a string in rows 0 and 2 with none in row 1} -body {
    rs_refused {kouri::res_string rs_115 -l 2 -pattern {ABBA BBBB ABBA}}
} -result {kouri::res_string: string A has units in rows 0, 2 with an empty row between them (its straps join neighbouring rows only)}
test res_string-1.16 {a string of 1, 2 and 1 units in three rows meets four odd boundaries} -body {
    rs_refused {kouri::res_string rs_116 -l 2 -pattern {ABBB AABB ABBB}}
} -result {kouri::res_string: string A has 1, 2, 1 units in rows 0, 1, 2: 4 row boundaries meet an odd number of them, and a series string can start and end at two at most (give each row an even count but for one run of rows)}
test res_string-1.17 {an unknown option} -body {
    rs_refused {kouri::res_string rs_117 -length 2}
} -result {kouri::res_string: unknown option '-length' (known: -w, -l, -pattern, -strings, -dummies, -tie, -ring_width, -ring_gap)}
test res_string-1.18 {a cell that exists already} -body {
    rs_refused {kouri::res_string rs_caller -l 2}
} -result {kouri::res_string: cell 'rs_caller' exists already (a new cell takes a name not in Magic's cell list)}
test res_string-1.19 {a row with a space in it is two rows} -body {
    rs_refused {kouri::res_string rs_119 -l 2 -pattern {D ABBA BAAB D}}
} -result {kouri::res_string: -pattern rows 'D ABBA BAAB D' differ in length (every row holds as many units)}
test res_string-1.20 {an empty pattern} -body {
    rs_refused {kouri::res_string rs_120 -l 2 -pattern {}}
} -result {kouri::res_string: -pattern must be a list of rows of letters, got ''}

# ---- 2 series order --------------------------------------------------------
test res_string-2.1 {B A B B A B: each string goes to its nearest unit, in and out at the bottom} -body {
    list [kouri::res_trail A {DBABBABD}] [kouri::res_trail B {DBABBABD}]
} -result {{{0 2 bottom} {0 5 top}} {{0 1 bottom} {0 3 top} {0 4 bottom} {0 6 top}}}
test res_string-2.2 {three units in one row start at the bottom and end at the top} -body {
    kouri::res_trail A {AAA}
} -result {{0 0 bottom} {0 1 top} {0 2 bottom}}
test res_string-2.3 {one unit in each of three rows climbs the rows} -body {
    kouri::res_trail A {ABB BAB BBA}
} -result {{0 0 bottom} {1 1 bottom} {2 2 bottom}}
test res_string-2.4 {1 and 2 units in two rows: the trail starts at an odd boundary} -body {
    kouri::res_trail A {ABB AAB}
} -result {{0 0 bottom} {1 0 bottom} {1 1 top}}
test res_string-2.5 {the nearest unit, which would strand the rest, is left for last} -body {
    kouri::res_trail A {AAA ABB}
} -result {{0 0 bottom} {0 1 top} {0 2 bottom} {1 0 bottom}}
test res_string-2.6 {four units in two rows, all boundaries even: a closed walk from row 0} -body {
    kouri::res_trail A {BAAB ABBA}
} -result {{0 1 bottom} {1 0 bottom} {1 3 top} {0 2 top}}
test res_string-2.7 {a garbled row is refused by res_trail under its own name} -body {
    list [catch {kouri::res_trail A {AB A}} e] $e
} -result {1 {kouri::res_trail: rows 'AB A' are not words of capital letters of one length}}
test res_string-2.8 {a letter with no unit is refused} -body {
    list [catch {kouri::res_trail C {AB BA}} e] $e
} -result {1 {kouri::res_trail: string C has no unit in rows 'AB BA'}}

# ---- 3 drawing -------------------------------------------------------------
test res_string-3.1 {ports on spines for each string end, the ring for the tie net} -body {
    set t [kouri::res_string rs_31 {*}$rs_args -pattern {BABBAB}]
    list [lsort [dict keys $t]] [llength [kouri::terminal $t A1]] [lindex [kouri::terminal $t A1] 0 0] \
        [llength [kouri::terminal $t VSS]] [rs_units rs_31]
} -result {{A1 A2 B1 B2 VSS} 1 m3 8 8}
test res_string-3.2 {a tap between two strings is one port, and an end on the tie net none} -body {
    set t [kouri::res_string rs_32 -w 2.85 -l 2 -pattern {ABBA} -strings {A {P TAP} B {TAP VSS}} -dummies 0]
    list [lsort [dict keys $t]] [rs_units rs_32]
} -result {{P TAP VSS} 4}
test res_string-3.3 {two rows with two dummies a row end, on 1.41 um units} -body {
    set t [kouri::res_string rs_33 -w 1.41 -l 2 -pattern {ABBA BAAB} -dummies 2]
    list [lsort [dict keys $t]] [rs_units rs_33]
} -result {{A1 A2 B1 B2 VSS} 16}
test res_string-3.4 {the caller's window cell and box come back} -body {
    rs_caller
    set box [box values]
    kouri::res_string rs_34 {*}$rs_args -pattern {AB}
    list [cellname list window] [expr {[box values] eq $box}]
} -result {rs_caller 1}
test res_string-3.5 {ports are labelled in the cell} -body {
    kouri::res_string rs_35 {*}$rs_args -pattern {AB}
    load rs_35
    set names [kouri::label_names]
    rs_caller
    set names
} -result {A1 A2 B1 B2 VSS}
