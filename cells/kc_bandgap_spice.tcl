# ============================================================================
#  kc_bandgap_spice.tcl -- writes the kc_bandgap schematics from its sizes
# ============================================================================
#
#   tclsh cells/kc_bandgap_spice.tcl ?-sizes FILE? ?-out DIR?
#
# Reads the sizes file (default cells/kc_bandgap.sizes.tcl) and writes
# DIR/kc_bandgap_open.spice and DIR/kc_bandgap.spice (default cells/),
# DIR/kc_mim.spice, Cc alone, for the cell kc_mim, and
# DIR/kc_bandgap_res.spice, every resistor, for the cell kc_bandgap_res,
# DIR/kc_pmos_mirror.spice (M1 to M3) and DIR/kc_nmos_diffpair.spice (A1
# and A2) for the MOS array cells.
# Every unit of the sizes file is an instance of its own: a MOS entry of
# u units and stack s gives u x s devices, a resistor of n units n series
# units, a MiM entry of u units u plates in parallel. No instance carries
# m, mult or nf.
#
# Any missing, extra or malformed entry stops with exit status 1 before
# anything is written; both files are written to temporary names and then
# renamed.

package require Tcl 8.6

namespace eval bgspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit  sky130_fd_pr__
    variable res_widths {0.35 0.69 1.41 2.85 5.73}
    variable grid 0.005

    # Device names and types the topology needs
    variable res_names {R1 Ra Rb Rc Rd R3a R3b Rz}
    variable mos_types {
        M1 pfet  M2 pfet  M3 pfet  MB pfet
        A1 nfet  A2 nfet  A3 pfet  A4 pfet  A5 nfet
        A6 pfet  A7 nfet  A8 nfet
        MF nfet  CF nfet
        MS1 pfet  MS2 nfet  MS3 nfet  MS4 nfet  MS5 pfet
    }
    variable mim_names {Cc}
    # Nets of each resistor, from its first unit to its last, for
    # kc_bandgap_res and its layout (cells/kc_bandgap_res.tcl)
    variable res_nets {
        R1  {N4 E2}      Ra  {N3 TAP3}    Rb  {TAP3 VSS}   Rc  {N4 TAP4}
        Rd  {TAP4 VSS}   R3a {N5 VREF}    R3b {VREF VSS}   Rz  {X CZ}
    }
    variable keys {array N ota res_w res_l res mos mim adjustments}

    # Smallest drawn MOS width and length of the kit, um
    variable w_min 0.42
    variable l_min 0.15
}

# ----------------------------------------------------------------------------
#  Sizes file
# ----------------------------------------------------------------------------

# The sizes dict of a file, read in a safe interpreter.
proc bgspice::read_sizes {path} {
    if {![file readable $path]} { error "kc_bandgap_spice: can't read sizes file '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set child [interp create -safe]
    set rc [catch {
        $child eval $text
        $child eval {set kc_bandgap_sizes}
    } sizes]
    interp delete $child
    if {$rc} { error "kc_bandgap_spice: $path: $sizes" }
    return $sizes
}

proc bgspice::positive {what v} {
    if {![string is double -strict $v] || !($v > 0) || $v == Inf} {
        error "kc_bandgap_spice: $what is '$v', not a positive number"
    }
}

proc bgspice::count {what v} {
    if {![string is entier -strict $v] || $v < 1} {
        error "kc_bandgap_spice: $what is '$v', not a whole number of at least 1"
    }
}

# A length in layout units: positive and on the 5 nm grid.
proc bgspice::length {what v} {
    variable grid
    positive $what $v
    set n [expr {$v / $grid}]
    if {abs($n - round($n)) > 1e-6} {
        error "kc_bandgap_spice: $what is $v um, off the $grid um grid"
    }
}

# Names of a sub-dict: exactly the names the topology needs.
proc bgspice::names {what d want} {
    if {[catch {dict size $d}] || [llength $d] % 2} {
        error "kc_bandgap_spice: $what is not a list of names and values"
    }
    if {[llength $d] != 2 * [dict size $d]} { error "kc_bandgap_spice: $what names an entry twice" }
    set have [dict keys $d]
    foreach n $want {
        if {$n ni $have} { error "kc_bandgap_spice: $what has no entry $n" }
    }
    foreach n $have {
        if {$n ni $want} { error "kc_bandgap_spice: $what has an entry $n that the schematic does not use" }
    }
}

# A checked copy of the sizes: every value the writer uses, validated.
proc bgspice::check {sizes} {
    variable keys
    variable res_widths
    variable res_names
    variable mos_types
    variable mim_names
    variable w_min
    variable l_min

    names kc_bandgap_sizes $sizes $keys

    set array [dict get $sizes array]
    if {![regexp {^([1-9][0-9]*)x([1-9][0-9]*)$} $array -> rows cols]} {
        error "kc_bandgap_spice: array is '$array', not ROWSxCOLS"
    }
    set N [dict get $sizes N]
    count N $N
    if {$N != $rows * $cols - 1} {
        error "kc_bandgap_spice: N is $N, but the $array array has [expr {$rows * $cols - 1}] units around Q1"
    }
    if {[dict get $sizes ota] ne "nmos"} {
        error "kc_bandgap_spice: ota is '[dict get $sizes ota]'; this schematic draws the NMOS-input OTA only"
    }

    set res_w [dict get $sizes res_w]
    positive res_w $res_w
    set width ""
    foreach w $res_widths {
        if {abs($res_w - $w) < 1e-9} { set width $w }
    }
    if {$width eq ""} { error "kc_bandgap_spice: res_w is $res_w um, not one of the kit's widths $res_widths" }
    length res_l [dict get $sizes res_l]

    set res [dict get $sizes res]
    names res $res $res_names
    dict for {n v} $res { count "res $n" $v }

    set mos [dict get $sizes mos]
    names mos $mos [dict keys $mos_types]
    dict for {n entry} $mos {
        if {[llength $entry] != 5} { error "kc_bandgap_spice: mos $n is '$entry', not {type w l units stack}" }
        lassign $entry type w l units stack
        if {$type ne [dict get $mos_types $n]} {
            error "kc_bandgap_spice: mos $n is of type '$type'; the schematic needs [dict get $mos_types $n]"
        }
        length "mos $n w" $w
        length "mos $n l" $l
        if {$w < $w_min - 1e-9} { error "kc_bandgap_spice: mos $n w is $w um, below the kit's $w_min um" }
        if {$l < $l_min - 1e-9} { error "kc_bandgap_spice: mos $n l is $l um, below the kit's $l_min um" }
        count "mos $n units" $units
        count "mos $n stack" $stack
    }

    set mim [dict get $sizes mim]
    names mim $mim $mim_names
    dict for {n entry} $mim {
        if {[llength $entry] != 3} { error "kc_bandgap_spice: mim $n is '$entry', not {w l units}" }
        lassign $entry w l units
        length "mim $n w" $w
        length "mim $n l" $l
        count "mim $n units" $units
    }

    # Hand adjustments: {DEVICE UNIT w|l VALUE REASON}, one MOS unit each
    if {[catch {llength [dict get $sizes adjustments]}]} {
        error "kc_bandgap_spice: adjustments is not a list"
    }
    set seen {}
    foreach a [dict get $sizes adjustments] {
        if {[llength $a] != 5} { error "kc_bandgap_spice: adjustment '$a' is not {DEVICE UNIT w|l VALUE REASON}" }
        lassign $a dev unit key value reason
        if {![dict exists $mos $dev]} { error "kc_bandgap_spice: adjustment of '$dev', which is no MOS entry" }
        count "adjustment $dev unit" $unit
        if {$unit > [lindex [dict get $mos $dev] 3]} {
            error "kc_bandgap_spice: adjustment of $dev unit $unit: $dev has [lindex [dict get $mos $dev] 3] units"
        }
        if {$key ni {w l}} { error "kc_bandgap_spice: adjustment of $dev unit $unit: '$key' is not w or l" }
        length "adjustment $dev unit $unit $key" $value
        if {[string trim $reason] eq ""} { error "kc_bandgap_spice: adjustment of $dev unit $unit gives no reason" }
        if {[list $dev $unit $key] in $seen} { error "kc_bandgap_spice: $dev unit $unit $key is adjusted twice" }
        lappend seen [list $dev $unit $key]
    }
    return $sizes
}

# ----------------------------------------------------------------------------
#  Instances
# ----------------------------------------------------------------------------

# A number as the netlist writes it: no trailing zeros.
proc bgspice::num {v} {
    set s [format %.4f $v]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# Rows {name nodes model params} of one MOS entry from drain to source:
# every unit its own series chain, inner nodes NAME_uK_sJ.
proc bgspice::mos {sizes name d g s} {
    variable kit
    lassign [dict get $sizes mos $name] type w l units stack
    set body [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    set rows {}
    for {set k 1} {$k <= $units} {incr k} {
        set top $d
        set size [dict create w $w l $l]
        foreach a [dict get $sizes adjustments] {
            lassign $a dev unit key value
            if {$dev eq $name && $unit == $k} { dict set size $key $value }
        }
        for {set j 1} {$j <= $stack} {incr j} {
            set bottom [expr {$j == $stack ? $s : "${name}_u${k}_s$j"}]
            set inst [expr {$stack == 1 ? "X${name}_$k" : "X${name}_${k}_$j"}]
            lappend rows [list $inst [list $top $g $bottom $body] ${kit}${type}_01v8 \
                "W=[num [dict get $size w]] L=[num [dict get $size l]]"]
            set top $bottom
        }
    }
    return $rows
}

# Rows of one resistor from a to b: its units in series, inner nodes NAME_uK.
proc bgspice::res {sizes name a b} {
    variable kit
    set n [dict get $sizes res $name]
    set model ${kit}res_xhigh_po_[string map {. p} [format %.2f [dict get $sizes res_w]]]
    set rows {}
    set top $a
    for {set k 1} {$k <= $n} {incr k} {
        set bottom [expr {$k == $n ? $b : "${name}_u$k"}]
        lappend rows [list X${name}_$k [list $top $bottom VSS] $model "l=[num [dict get $sizes res_l]]"]
        set top $bottom
    }
    return $rows
}

# Rows of one MiM entry: its units in parallel, top plate (c0) at top.
proc bgspice::mim {sizes name top bottom} {
    variable kit
    lassign [dict get $sizes mim $name] w l units
    set rows {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend rows [list X${name}_$k [list $top $bottom] ${kit}cap_mim_m3_1 "w=[num $w] l=[num $l]"]
    }
    return $rows
}

# Rows of the PNP array: Q1 one unit at N3, Q2 N units at E2.
proc bgspice::pnp {sizes} {
    variable kit
    set model ${kit}pnp_05v5_W3p40L3p40
    set rows [list [list XQ1_1 {VSS VSS N3} $model ""]]
    for {set k 1} {$k <= [dict get $sizes N]} {incr k} {
        lappend rows [list XQ2_$k {VSS VSS E2} $model ""]
    }
    return $rows
}

# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

# Groups {label rows} of kc_bandgap_open.
proc bgspice::groups {s} {
    set g {}
    lappend g "core mirror" [concat \
        [mos $s M1 N3 GATE_BUS VDD] \
        [mos $s M2 N4 GATE_BUS VDD] \
        [mos $s M3 N5 GATE_BUS VDD]]
    lappend g "PNP array" [pnp $s]
    lappend g "dividers" [concat \
        [res $s R1 N4 E2] \
        [res $s Ra N3 TAP3] [res $s Rb TAP3 VSS] \
        [res $s Rc N4 TAP4] [res $s Rd TAP4 VSS]]
    lappend g "output divider" [concat [res $s R3a N5 VREF] [res $s R3b VREF VSS]]
    lappend g "OTA first stage" [concat \
        [mos $s A1 XD TAP3 TAIL] \
        [mos $s A2 X TAP4 TAIL] \
        [mos $s A3 XD XD VDD] \
        [mos $s A4 X XD VDD] \
        [mos $s A5 TAIL BIAS VSS]]
    lappend g "second stage" [concat [mos $s A6 OTA_OUT X VDD] [mos $s A7 OTA_OUT BIAS2 VSS]]
    lappend g "compensation" [concat [res $s Rz X CZ] [mim $s Cc CZ OTA_OUT]]
    lappend g "bias" [concat \
        [mos $s MB BIAS GATE_BUS VDD] \
        [mos $s A8 BIAS BIAS VSS] \
        [mos $s MF BIAS VDD BIAS2] \
        [mos $s CF VSS BIAS2 VSS]]
    lappend g "start-up" [concat \
        [mos $s MS1 SU VSS VDD] \
        [mos $s MS2 SU N3 VSS] \
        [mos $s MS3 GATE_BUS SU VSS] \
        [mos $s MS4 XD SU VSS] \
        [mos $s MS5 N3 GATE_BUS VDD]]
    return $g
}

# Instance lines of the groups, columns aligned over the whole cell.
proc bgspice::lines {groups} {
    set wname 0
    set wnode 0
    set nmax 0
    set wmodel 0
    foreach {label rows} $groups {
        foreach r $rows {
            lassign $r name nodes model
            set wname [expr {max($wname, [string length $name])}]
            set nmax [expr {max($nmax, [llength $nodes])}]
            foreach n $nodes { set wnode [expr {max($wnode, [string length $n])}] }
            set wmodel [expr {max($wmodel, [string length $model])}]
        }
    }
    set out {}
    foreach {label rows} $groups {
        lappend out "" "* $label"
        foreach r $rows {
            lassign $r name nodes model params
            set line [format "%-*s" $wname $name]
            set field ""
            foreach n $nodes { append field [format " %-*s" $wnode $n] }
            append line [format "%-*s" [expr {$nmax * ($wnode + 1)}] $field]
            append line " " [format "%-*s" $wmodel $model] " " $params
            lappend out [string trimright $line]
        }
    }
    return $out
}

proc bgspice::banner {name what} {
    set rule "* [string repeat = 76]"
    return [list $rule "*  $name -- $what" $rule]
}

# Path of the sizes file as the netlists name it: from the project's root
# where it lies inside it.
proc bgspice::source_name {path} {
    variable root
    set p [file split [file normalize $path]]
    set r [file split $root]
    if {[lrange $p 0 [llength $r]-1] eq $r} { return [join [lrange $p [llength $r] end] /] }
    return [file tail $path]
}

# Texts of both netlists: {kc_bandgap_open.spice TEXT kc_bandgap.spice TEXT}.
proc bgspice::netlists {sizes source} {
    set s [check $sizes]
    set head "* Generated by cells/kc_bandgap_spice.tcl from $source; do not edit."
    set res_w [dict get $s res_w]
    set note [list "*" \
        "* Sizes: [dict get $s array] PNP array (N = [dict get $s N]), NMOS-input OTA, res_xhigh_po" \
        "* units [num $res_w] um wide and [num [dict get $s res_l]] um long. Every unit is its own" \
        "* instance. Stacked units have inner nodes NAME_uK_sJ, resistor strings" \
        "* NAME_uK. NMOS bodies at VSS, PMOS bodies at VDD." \
        "*" \
        "* A7's gate is fed through the low-pass MF, CF. A bias copied from the" \
        "* gate bus closes a second, positive loop (MB, A8, A7) whose gain nears" \
        "* one above the main loop's dominant pole." \
        "*" \
        "* The start-up pull-down MS3 is released by MS2 once Q1 conducts, not on" \
        "* a leg current: at a low leg current both taps are equal with the PNPs off." \
        "* MS4 pulls the load mirror's gate down at the same time, so that A4 holds" \
        "* X at VDD and A6 cannot hold the gate bus high against MS3: with no" \
        "* current anywhere, X is otherwise set by leakage alone." \
        "*" \
        "* MS5, a sliver of M1 (1 % of its width), feeds N3 a copy of the leg" \
        "* current. With the PNPs all but off, the dividers set N3 and N4 alike" \
        "* and mismatch alone steered the loop: two of 30 mismatch samples held" \
        "* VREF near 0.26 V. The copy raises TAP3 over TAP4 there, which drives" \
        "* the gate bus down." \
        "*"]
    foreach a [dict get $s adjustments] {
        lassign $a dev unit key value reason
        lappend note "* Adjusted: $dev unit $unit $key = [num $value] um ($reason)." "*"
    }

    set open [list $head {*}[banner kc_bandgap_open.spice "bandgap reference with its loop left open"]]
    lappend open "*" \
        "* Ports: supply, ground, reference, OTA output, mirror gate bus. kc_bandgap" \
        "* joins OTA_OUT to GATE_BUS; the loop bench opens the loop there." {*}$note
    lappend open ".subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS"
    lappend open {*}[lines [groups $s]]
    lappend open "" ".ends kc_bandgap_open"

    set closed [list $head {*}[banner kc_bandgap.spice "current-mode bandgap reference, 600 mV"]]
    lappend closed "*" \
        "* Ports: supply, ground, reference. The cell of kc_bandgap_open.spice with" \
        "* the OTA output on the mirror gate bus." \
        ".subckt kc_bandgap VDD VSS VREF" \
        "X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open" \
        ".ends kc_bandgap"

    return [list kc_bandgap_open.spice [join $open \n]\n kc_bandgap.spice [join $closed \n]\n]
}

# Text of kc_mim.spice, Cc alone, as {kc_mim.spice TEXT}.
proc bgspice::mim_cell {sizes source} {
    set s [check $sizes]
    lassign [dict get $s mim Cc] w l units
    set out [list "* Generated by cells/kc_bandgap_spice.tcl from $source; do not edit." \
        {*}[banner kc_mim.spice "Cc, the Miller capacitor of kc_bandgap"]]
    lappend out "*" \
        "* Ports: top plate (CZ, between Rz and Cc), bottom plate (OTA_OUT) and the" \
        "* layout's guard ring and shield (VSS), which hold no device. $units units of" \
        "* cap_mim_m3_1, [num $w] um x [num $l] um, in parallel, each its own instance." \
        ".subckt kc_mim CZ OTA_OUT VSS"
    lappend out {*}[lrange [lines [list Cc [mim $s Cc CZ OTA_OUT]]] 2 end]
    lappend out ".ends kc_mim"
    return [list kc_mim.spice [join $out \n]\n]
}

# Text of kc_bandgap_res.spice, every resistor, as {kc_bandgap_res.spice TEXT}.
proc bgspice::res_cell {sizes source} {
    variable res_nets
    set s [check $sizes]
    set out [list "* Generated by cells/kc_bandgap_spice.tcl from $source; do not edit." \
        {*}[banner kc_bandgap_res.spice "the resistor array of kc_bandgap"]]
    lappend out "*" \
        "* Ports: the nets of kc_bandgap that its resistors join, and VSS, the" \
        "* substrate under them and the layout's guard ring. Every unit is a" \
        "* res_xhigh_po [num [dict get $s res_w]] um wide and [num [dict get $s res_l]] um long, its own instance," \
        "* inner nodes NAME_uK. The layout's dummy units, both ends and the body at" \
        "* VSS, are left out: LVS drops shorted devices." \
        ".subckt kc_bandgap_res N3 TAP3 N4 TAP4 E2 N5 VREF X CZ VSS"
    set groups {}
    foreach {label names} {"core dividers" {R1 Ra Rb Rc Rd} "output divider" {R3a R3b} "compensation" {Rz}} {
        set rows {}
        foreach name $names {
            lappend rows {*}[res $s $name {*}[dict get $res_nets $name]]
        }
        lappend groups $label $rows
    }
    lappend out {*}[lines $groups] "" ".ends kc_bandgap_res"
    return [list kc_bandgap_res.spice [join $out \n]\n]
}

# Text of one MOS array cell as {NAME.spice TEXT}: devices is a list of
# {DEVICE drain gate source}, ports the subcircuit's ports in order.
proc bgspice::mos_cell {sizes source name what ports devices about} {
    set s [check $sizes]
    set out [list "* Generated by cells/kc_bandgap_spice.tcl from $source; do not edit." \
        {*}[banner $name.spice $what]]
    lappend out "*" {*}[lmap line $about {string cat "* " $line}]
    foreach a [dict get $s adjustments] {
        lassign $a dev unit key value reason
        if {$dev in [lmap d $devices {lindex $d 0}]} {
            lappend out "* Adjusted: $dev unit $unit $key = [num $value] um ($reason)."
        }
    }
    lappend out ".subckt $name [join $ports]"
    set rows {}
    foreach d $devices {
        lappend rows {*}[mos $s {*}$d]
    }
    lappend out {*}[lrange [lines [list $name $rows]] 2 end]
    lappend out ".ends $name"
    return [list $name.spice [join $out \n]\n]
}

# Text of kc_pmos_mirror.spice, M1 to M3.
proc bgspice::mirror_cell {sizes source} {
    mos_cell $sizes $source kc_pmos_mirror "the PMOS mirror M1, M2, M3 of kc_bandgap" \
        {GATE_BUS N3 N4 N5 VDD} {{M1 N3 GATE_BUS VDD} {M2 N4 GATE_BUS VDD} {M3 N5 GATE_BUS VDD}} {
            "Ports: the mirror's gate bus, the three drains and VDD, the sources,"
            "the bodies and the layout's n-well ring. Every unit is its own"
            "instance. The layout's dummy units, every terminal at VDD, are left"
            "out: LVS drops shorted devices."
        }
}

# Text of kc_nmos_diffpair.spice, A1 and A2.
proc bgspice::pair_cell {sizes source} {
    mos_cell $sizes $source kc_nmos_diffpair "the OTA input pair A1, A2 of kc_bandgap" \
        {XD X TAP3 TAP4 TAIL VSS} {{A1 XD TAP3 TAIL} {A2 X TAP4 TAIL}} {
            "Ports: the drains (XD, X), the gates (TAP3, TAP4), the common source"
            "TAIL and VSS, the bodies and the layout's p-tap ring. Every unit is"
            "its own instance. The layout's dummy units, every terminal at VSS,"
            "are left out: LVS drops shorted devices."
        }
}

# Writes the netlists into dir; returns their paths.
proc bgspice::write {sizes_path dir} {
    set sizes [read_sizes $sizes_path]
    set texts [dict merge [netlists $sizes [source_name $sizes_path]] \
        [mim_cell $sizes [source_name $sizes_path]] \
        [res_cell $sizes [source_name $sizes_path]] \
        [mirror_cell $sizes [source_name $sizes_path]] \
        [pair_cell $sizes [source_name $sizes_path]]]
    file mkdir $dir
    set tmps {}
    if {[catch {
        dict for {name text} $texts {
            set tmp [file join $dir $name.tmp[pid]]
            lappend tmps $tmp [file join $dir $name]
            set f [open $tmp w]
            puts -nonewline $f $text
            close $f
        }
    } err]} {
        foreach {tmp path} $tmps { file delete -force $tmp }
        error "kc_bandgap_spice: $err"
    }
    foreach {tmp path} $tmps { file rename -force $tmp $path }
    return [dict values $tmps]
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


# ---- helpers of the array cells ----------------------------------------------

# Units of each letter spread evenly along a word: each slot takes the
# letter whose next unit lies earliest in its own even spacing
proc bgspice::spread {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set placed [dict map {letter c} $counts {lindex 0}]
    set word ""
    for {set j 0} {$j < $total} {incr j} {
        set best ""
        dict for {letter c} $counts {
            set p [dict get $placed $letter]
            if {$p >= $c} continue
            set at [expr {($p + 0.5) / $c}]
            if {$best eq "" || $at < $best_at - 1e-12} {
                set best $letter
                set best_at $at
            }
        }
        append word $best
        dict incr placed $best
    }
    return $word
}

# Unit sizes of the sizes file's hand adjustments that fall on an array:
# devices maps each schematic device to {letter nets}
proc bgspice::adjusted {sizes devices} {
    set out {}
    foreach a [dict get $sizes adjustments] {
        lassign $a dev unit key value
        if {[dict exists $devices $dev]} {
            lappend out [list [lindex [dict get $devices $dev] 0] $unit $key $value]
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opts [dict create -sizes [file join $bgspice::root cells kc_bandgap.sizes.tcl] \
        -out [file join $bgspice::root cells]]
    set usage "usage: tclsh cells/kc_bandgap_spice.tcl ?-sizes FILE? ?-out DIR?"
    if {[llength $argv] % 2} { puts stderr $usage; exit 1 }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { puts stderr $usage; exit 1 }
        dict set opts $k $v
    }
    if {[catch {bgspice::write [dict get $opts -sizes] [dict get $opts -out]} r]} {
        puts stderr $r
        exit 1
    }
    foreach p $r { puts "kc_bandgap_spice: wrote [bgspice::source_name $p]" }
    exit 0
}
