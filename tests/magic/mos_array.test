# ============================================================================
#  mos_array.test -- kouri::mos_array: refusals, units, sizes, terminals
# ============================================================================
#
# Refused calls are made from the caller's cell ma_caller with a known box,
# and must leave Magic's cell list, the window's cell and the box as they
# were. Drawn cells are small units (w 1 um, l 0.5 um) to keep the suite
# quick.
package require tcltest
namespace import -force tcltest::*
package require kouri

proc ma_caller {} {
    if {[cellname list exists ma_caller] eq "0"} {
        cellname create ma_caller
    }
    load ma_caller
    box values 1um 1um 2um 2um
}

# Refusal with its message, all state kept
proc ma_refused {script} {
    ma_caller
    set cells [lsort [cellname list allcells]]
    set box [box values]
    set code [catch {uplevel #0 $script} message options]
    set ec [expr {$code ? [dict get $options -errorcode] : ""}]
    set kept [list [expr {[lsort [cellname list allcells]] eq $cells}] \
        [expr {[cellname list window] eq "ma_caller"}] [expr {[box values] eq $box}]]
    if {$code != 1 || $ec ne {KOURI REFUSED} || $kept ne {1 1 1}} {
        return [list $code $ec $message $kept]
    }
    return $message
}

# Widths of a cell's MOS units, by instance name, sorted
proc ma_units {cell} {
    load $cell
    set out {}
    foreach inst [lsort [cellname list childinst $cell]] {
        set def [instance list celldef $inst]
        if {[string match sky130_fd_pr__?fet_01v8_* $def]} {
            lappend out [list $inst [expr {double([dict get [cellname property $def parameters] w])}]]
        }
    }
    ma_caller
    return $out
}

set ma_args {-w 1 -l 0.5}

# ---- 1 refusals ------------------------------------------------------------
test mos_array-1.1 {an unknown type is refused} -body {
    ma_refused {kouri::mos_array ma_11 -type nfet_lvt}
} -result {kouri::mos_array: -type = 'nfet_lvt' is not a type that mos_array draws (nfet or pfet)}
test mos_array-1.2 {a width one step under 0.42 um} -body {
    ma_refused {kouri::mos_array ma_12 -w 0.415}
} -result {kouri::mos_array: -w = 0.415 um is below its least value of 0.42 um (the kit's least MOS width)}
test mos_array-1.3 {a pattern letter that names no device} -body {
    ma_refused {kouri::mos_array ma_13 -w 1 -l 0.5 -pattern {ABCA}}
} -result {kouri::mos_array: -pattern row 'ABCA' holds 'C', which is no device of -devices (known: A, B; D is a dummy)}
test mos_array-1.4 {rows of two lengths} -body {
    ma_refused {kouri::mos_array ma_14 -w 1 -l 0.5 -pattern {ABBA BAB}}
} -result {kouri::mos_array: -pattern rows 'ABBA BAB' differ in length (every row holds as many units)}
test mos_array-1.5 {a diode-connected device is refused} -body {
    ma_refused {kouri::mos_array ma_15 -w 1 -l 0.5 -devices {A {G G S} B {D2 G S}}}
} -result {kouri::mos_array: net 'G' is a gate net and a drain or source net: mos_array joins gates above the rows and drains and sources below them, and joins the two sides on the tie net alone}
test mos_array-1.6 {a size for a fifth unit of a device of two} -body {
    ma_refused {kouri::mos_array ma_16 -w 1 -l 0.5 -sizes {{A 5 w 2}}}
} -result {kouri::mos_array: -sizes entry 'A 5 w 2': device A has 2 units}
test mos_array-1.7 {a size one step under the least width} -body {
    ma_refused {kouri::mos_array ma_17 -w 1 -l 0.5 -sizes {{B 1 w 0.415}}}
} -result {kouri::mos_array: -sizes w of unit 1 of B = 0.415 um is below its least value of 0.42 um (the kit's least MOS width)}
test mos_array-1.8 {a size of a key other than w or l} -body {
    ma_refused {kouri::mos_array ma_18 -w 1 -l 0.5 -sizes {{A 1 nf 2}}}
} -result {kouri::mos_array: -sizes entry 'A 1 nf 2': 'nf' is not w or l}
test mos_array-1.9 {a garbled device entry} -body {
    ma_refused {kouri::mos_array ma_19 -w 1 -l 0.5 -devices {A {D1 G}}}
} -result {kouri::mos_array: device A must have three nets {drain gate source}, got 'D1 G'}
test mos_array-1.10 {nets that differ only in case} -body {
    ma_refused {kouri::mos_array ma_110 -w 1 -l 0.5 -devices {A {D1 G S} B {d1 G S}}}
} -result {kouri::mos_array: device B drain net 'd1' and device A drain net 'D1' differ only in case (netgen and ngspice read names without case, so they would be one net)}

# ---- 2 units and sizes -----------------------------------------------------
test mos_array-2.1 {ABBA with a dummy each end: six units, named by device and count} -body {
    kouri::mos_array ma_21 -type nfet -w 1 -l 0.5 -pattern {ABBA}
    lmap u [ma_units ma_21] {lindex $u 0}
} -result {DUMMY_0_0 DUMMY_0_5 MA_1 MA_2 MB_1 MB_2}
test mos_array-2.2 {-sizes widens the second A unit alone, in both orders of its rows} -body {
    kouri::mos_array ma_22 -type pfet -w 1 -l 0.5 -pattern {ABBA BAAB} -sizes {{A 2 w 2}} -dummies 0
    kouri::mos_array ma_23 -type pfet -w 1 -l 0.5 -pattern {BAAB ABBA} -sizes {{A 2 w 2}} -dummies 0
    list [ma_units ma_22] [ma_units ma_23]
} -result {{{MA_1 1.0} {MA_2 2.0} {MA_3 1.0} {MA_4 1.0} {MB_1 1.0} {MB_2 1.0} {MB_3 1.0} {MB_4 1.0}} {{MA_1 1.0} {MA_2 2.0} {MA_3 1.0} {MA_4 1.0} {MB_1 1.0} {MB_2 1.0} {MB_3 1.0} {MB_4 1.0}}}

# ---- 3 terminals -----------------------------------------------------------
test mos_array-3.1 {every device net and the tie net are terminals, the tie the ring's} -body {
    set t [kouri::mos_array ma_31 -type nfet -w 1 -l 0.5 -pattern {AB} \
        -devices {A {XD IN1 TAIL} B {X IN2 TAIL}} -tie VSS]
    list [lsort [dict keys $t]] [llength [dict get $t VSS]] [lsort -unique [lmap r [dict get $t X] {lindex $r 0}]]
} -result {{IN1 IN2 TAIL VSS X XD} 8 m3}
