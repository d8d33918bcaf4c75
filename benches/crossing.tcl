# ============================================================================
#  crossing.tcl -- kc_bandgap at 1.3 V at the sizing's worst corners
# ============================================================================
#
#   tclsh benches/crossing.tcl DIR
#
# Runs the benches of benches/bandgap.tcl and an operating point on
# kc_bandgap's schematic (cells/kc_bandgap.spice, cells/kc_bandgap_open.spice,
# read afresh at each call) at each case below, each run in its own
# folder under DIR, and writes DIR/crossing.md. Exit status 0 when every
# run completed, misses included; 1 when a run voids or a value can't be
# read.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval crossing {
    # Cases: the corners of the headroom bounds (sf, ss at 0 C) and of the
    # lower common-mode bound (ss, fs at 100 C), ff at 100 C, and ss with
    # low resistors and capacitors, which the locked corner table never
    # pairs
    #        case         corner  passive              temp  kind
    variable cases {
        sf_0          sf      {}                   0     corner
        ss_0          ss      {}                   0     corner
        ff_100        ff      {}                   100   corner
        ss_100        ss      {}                   100   corner
        fs_100        fs      {}                   100   corner
        ss_low_0      ss      {-res low -cap low}  0     study
        ss_low_100    ss      {-res low -cap low}  100   study
    }

    # Runs of each case
    #        run          bench  vdd
    variable runs {
        vref_1p3      vref   1.3
        vref_1p8      vref   1.8
        vdd_1p8       vdd    1.8
        loop_1p3      loop   1.3
        op_1p3        op     1.3
    }

    # Units held in saturation: instance prefixes in kc_bandgap_open
    variable groups {A1 A2 A3 A4 A5 A6 A7 A8 M1 M2 M3}

    # Device vectors of each unit at the operating point
    variable quantities {vds vdsat vgs vth id}

    # Overdrive |VGS| - |VTH| below which a unit counts as weakly
    # inverted, some three n kT/q, where Vgsteff has fallen to a few mV
    variable weak     -100      ;# mV

    # Limits
    variable band     [expr {$bandgap::v_band * 1e3}]  ;# mV, |VREF(1.3 V) - VREF(1.8 V)|
    variable vdd_max  1.3                              ;# V, vdd_min row
    variable pm_min   55                               ;# deg, pm row
}

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

proc crossing::case_row {case} {
    variable cases
    foreach {name corner passive temp kind} $cases {
        if {$name eq $case} { return [list $corner $passive $temp $kind] }
    }
    error "unknown case '$case'"
}

# Where a case's run stands at vdd, as runs::point gives it
proc crossing::point {case vdd} {
    lassign [case_row $case] corner passive temp
    return [runs::point $corner $temp $vdd passive $passive case $case]
}

# One bench of bandgap.tcl. Returns {figures lines}: figures a dict of
# its 'name = number' lines, or "void" with the reason last in lines.
proc crossing::bench {dir netlist name bench case vdd} {
    return [runs::bench crossing $dir $netlist $name $bench [point $case $vdd]]
}

# The .op of kc_bandgap with every unit's device vectors; units as
# runs::units gives them. Returns {values lines}: values a dict
# QUANTITY_INSTANCE -> number, or "void".
proc crossing::op {dir netlist name case vdd units} {
    variable quantities
    set vectors [dict create]
    dict for {group members} $units {
        foreach unit $members {
            foreach q $quantities { dict set vectors ${q}_[lindex $unit 0] [runs::vector $unit $q] }
        }
    }
    return [runs::op crossing $dir $netlist $name [point $case $vdd] $vectors]
}

# ----------------------------------------------------------------------------
#  Saturation
# ----------------------------------------------------------------------------

proc crossing::number {values key} {
    if {![dict exists $values $key]} { error "no value $key in the operating point" }
    set v [dict get $values $key]
    if {![bandgap::is_number $v]} { error "$key: '$v' is not a number" }
    return [expr {double($v)}]
}

# One unit: {margin overdrive reversed}, margin |VDS| - |VDSAT| and
# overdrive |VGS| - |VTH| in mV. The magnitudes hold whichever sign the
# simulator gives a PMOS; VDS and VDSAT of opposite signs mean drain and
# source have changed places, reversed 1.
proc crossing::unit_margin {values instance} {
    foreach q {vds vdsat vgs vth} { set $q [number $values ${q}_$instance] }
    set margin    [expr {(abs($vds) - abs($vdsat)) * 1e3}]
    set overdrive [expr {(abs($vgs) - abs($vth)) * 1e3}]
    set reversed  [expr {$vds * $vdsat < 0}]
    return [list $margin $overdrive $reversed]
}

proc crossing::saturated {margin reversed} {
    return [expr {!$reversed && $margin > 0}]
}

# Least margin over a group's units: {instance margin overdrive
# reversed}; a reversed unit counts below every margin
proc crossing::least {values members} {
    set best {}
    foreach unit $members {
        set instance [lindex $unit 0]
        lassign [unit_margin $values $instance] margin overdrive reversed
        set here [list $instance $margin $overdrive $reversed]
        if {![llength $best]} { set best $here; continue }
        lassign $best - least - least_reversed
        if {$reversed > $least_reversed || ($reversed == $least_reversed && $margin < $least)} {
            set best $here
        }
    }
    if {![llength $best]} { error "a group without units" }
    return $best
}

# Least of the groups' least margins: {group instance margin overdrive
# reversed}, a reversed unit below every margin
proc crossing::worst {saturation} {
    set best {}
    dict for {group least} $saturation {
        lassign $least instance margin overdrive reversed
        if {![llength $best] || $reversed > [lindex $best 4]
                || ($reversed == [lindex $best 4] && $margin < [lindex $best 2])} {
            set best [list $group {*}$least]
        }
    }
    if {![llength $best]} { error "no groups" }
    return $best
}

# Least margin of each group: a dict group -> {instance margin overdrive reversed}
proc crossing::saturation {values units} {
    variable groups
    set out [dict create]
    foreach group $groups {
        if {![dict exists $units $group]} { error "no units of $group" }
        dict set out $group [least $values [dict get $units $group]]
    }
    return $out
}

# Every unit's vectors and margin, lines of a table for its run folder
proc crossing::unit_lines {values units} {
    set out [list [format "%-10s %-26s %10s %10s %10s %10s %12s %10s %10s" \
        unit model vds vdsat vgs vth id margin_mv overdrive_mv]]
    dict for {group members} $units {
        foreach unit $members {
            lassign $unit instance model
            lassign [unit_margin $values $instance] margin overdrive reversed
            set row [format "%-10s %-26s" $instance $model]
            foreach q {vds vdsat vgs vth} { append row [format " %10.6f" [dict get $values ${q}_$instance]] }
            append row [format " %12.5g %10.3f %10.3f" [dict get $values id_$instance] $margin $overdrive]
            if {$reversed} { append row " reversed" }
            lappend out $row
        }
    }
    return $out
}

# |VDSAT| in mV of the weakly inverted units, as {least greatest}, or {}
# when there are none
proc crossing::weak_vdsat {values units} {
    variable weak
    set found {}
    dict for {group members} $units {
        foreach unit $members {
            set instance [lindex $unit 0]
            lassign [unit_margin $values $instance] margin overdrive reversed
            if {$overdrive < $weak} { lappend found [expr {abs([number $values vdsat_$instance]) * 1e3}] }
        }
    }
    if {![llength $found]} { return {} }
    return [list [tcl::mathfunc::min {*}$found] [tcl::mathfunc::max {*}$found]]
}

# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

# VREF(1.3 V) - VREF(1.8 V) in mV, from the two figures in mV
proc crossing::difference {low high} {
    foreach v [list $low $high] {
        if {![bandgap::is_number $v]} { error "VREF '$v' is not a number" }
    }
    return [expr {double($low) - double($high)}]
}

# Misses of one case's record, one line each
proc crossing::misses {record} {
    variable band
    variable vdd_max
    variable pm_min
    set out {}
    if {[dict exists $record difference]} {
        set d [dict get $record difference]
        if {abs($d) > $band} {
            lappend out [format "VREF moves %+.3f mV from 1.8 V to 1.3 V, past %g mV" $d $band]
        }
    }
    if {[dict exists $record vdd_min] && [dict get $record vdd_min] > $vdd_max} {
        lappend out [format "vdd_min %.3f V is above %g V" [dict get $record vdd_min] $vdd_max]
    }
    if {[dict exists $record pm] && [dict get $record pm] < $pm_min} {
        lappend out [format "phase margin %.2f deg at 1.3 V is below the %g deg of the pm row" \
            [dict get $record pm] $pm_min]
    }
    if {[dict exists $record saturation]} {
        dict for {group least} [dict get $record saturation] {
            lassign $least instance margin overdrive reversed
            if {$reversed} {
                lappend out "$group: [string toupper $instance] runs with drain and source reversed"
            } elseif {![saturated $margin $reversed]} {
                lappend out [format "%s: %s out of saturation, margin %.1f mV" \
                    $group [string toupper $instance] $margin]
            }
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
#  One case
# ----------------------------------------------------------------------------

# Every run of one case. Returns its record: difference, vref_low,
# vref_high, vdd_min, pm, ugf, saturation, each present when its runs
# completed; voids, a line a void run; notes.
proc crossing::run_case {dir netlist units case} {
    variable runs
    set record [dict create voids {} notes {}]
    set figures [dict create]
    foreach {run bench vdd} $runs {
        set name ${case}_$run
        if {$bench eq "op"} {
            lassign [op $dir $netlist $name $case $vdd $units] values lines
            if {$values eq "void"} {
                dict lappend record voids "$name: [lindex $lines end]"
                continue
            }
            if {[catch {
                dict set record saturation [saturation $values $units]
                dict set record weak [weak_vdsat $values $units]
                runs::write_lines [file join $dir $name units.txt] [unit_lines $values $units]
            } err]} {
                dict lappend record voids "$name: $err"
            }
            continue
        }
        lassign [bench $dir $netlist $name $bench $case $vdd] result lines
        if {$result eq "void"} {
            dict lappend record voids "$name: [lindex $lines end]"
            continue
        }
        foreach l $lines {
            if {[string match "note: ngspice gave up on a sweep point*" $l]} {
                dict lappend record notes "$name: [string range $l 6 end]"
            }
        }
        set want [dict get {vref {vref_mv} vdd {vdd_min_v} loop {pm_deg ugf_khz}} $bench]
        foreach figure $want {
            if {![dict exists $result $figure] || ![bandgap::is_number [dict get $result $figure]]} {
                dict lappend record voids "$name: no figure $figure in its output"
                continue
            }
            dict set figures $run.$figure [dict get $result $figure]
        }
    }

    foreach {key from} {vref_low vref_1p3.vref_mv vref_high vref_1p8.vref_mv vdd_min vdd_1p8.vdd_min_v
                        pm loop_1p3.pm_deg ugf loop_1p3.ugf_khz} {
        if {[dict exists $figures $from]} { dict set record $key [dict get $figures $from] }
    }
    if {[dict exists $record vref_low] && [dict exists $record vref_high]} {
        dict set record difference [difference [dict get $record vref_low] [dict get $record vref_high]]
    }
    return $record
}

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

# Exit status: 1 when a run of any case voided, misses or not
proc crossing::status {records} {
    dict for {case record} $records {
        if {[llength [dict get $record voids]]} { return 1 }
    }
    return 0
}

proc crossing::models {case} {
    lassign [case_row $case] corner passive temp kind
    set o [dict create -res [dict get $::kit::passive $corner] -cap [dict get $::kit::passive $corner]]
    foreach {k v} $passive { dict set o $k $v }
    set text "$corner, res [dict get $o -res], cap [dict get $o -cap]"
    if {$kind eq "study"} { append text " (study)" }
    return $text
}

proc crossing::cell {record key format} {
    if {![dict exists $record $key]} { return void }
    return [format $format [dict get $record $key]]
}

# Lines of crossing.md; records a dict case -> record, units as
# runs::units gives them
proc crossing::report {stamp records units seconds} {
    variable weak
    variable cases
    variable groups
    variable band
    variable vdd_max
    variable pm_min
    set out [list "crossing $stamp" ""]
    lappend out "kc_bandgap's schematic is run at VDD = 1.3 V at the corners where the sizing writes\
        its headroom bounds (sf and ss, 0 C) and its lower common-mode bound (ss and fs, 100 C),\
        and at ff, 100 C. The locked corner table moves resistors and capacitors with the MOS\
        corner (ss with high, ff with low, sf and fs typical), so the two ss cases with low\
        resistors and capacitors are a study, not a corner. The cells are copied once into\
        cells.spice beside this file, and each run has its own folder there, named after its\
        case and run."
    lappend out ""

    # cases
    lappend out "## 1. Cases" ""
    lappend out "The table below gives VREF from the vref bench at 1.3 V and 1.8 V and their\
        difference, which must stay within $band mV (the band of the vdd_min row), vdd_min from\
        the vdd bench at 1.8 V (at most $vdd_max V), the phase margin and unity-gain frequency\
        from the loop bench at 1.3 V (a margin of at least $pm_min deg, the limit that the pm row\
        sets at 1.8 V, is asked here at 1.3 V too), and the least\
        saturation margin |VDS| - |VDSAT| over every unit of A1 .. A8 and M1 .. M3 at the\
        operating point at 1.3 V, which must be above 0."
    lappend out ""
    lappend out "| Case | Models | Temp (C) | VREF 1.3 V (mV) | VREF 1.8 V (mV) | Difference (mV) | vdd_min (V) | PM 1.3 V (deg) | UGF 1.3 V (kHz) | Least margin (mV) | Device | Status |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set counts [dict create met 0 miss 0 void 0]
    set listed {}
    foreach {case corner passive temp kind} $cases {
        set r [dict get $records $case]
        set least_text void
        set device void
        if {[dict exists $r saturation]} {
            lassign [worst [dict get $r saturation]] group instance margin overdrive reversed
            set least_text [expr {$reversed ? "reversed" : [format %.1f $margin]}]
            set device "$group ([string toupper $instance])"
        }
        set misses [misses $r]
        set voids [dict get $r voids]
        if {[llength $voids]} {
            set status void
        } elseif {[llength $misses]} {
            set status miss
        } else {
            set status met
        }
        dict incr counts $status
        foreach m $misses { lappend listed "Miss at $case: $m." }
        foreach v $voids { lappend listed "Void at $case: $v" }
        foreach n [dict get $r notes] { lappend listed "Note at $case: $n" }
        lappend out "| [join [list $case [models $case] $temp \
            [cell $r vref_low %.3f] [cell $r vref_high %.3f] [cell $r difference %+.3f] \
            [cell $r vdd_min %.3f] [cell $r pm %.2f] [cell $r ugf %.2f] \
            $least_text $device $status] { | }] |"
    }
    lappend out ""
    lappend out [format "%d cases met, %d missed, %d void; wall time %d s." \
        [dict get $counts met] [dict get $counts miss] [dict get $counts void] $seconds]
    foreach l $listed { lappend out "" $l }
    lappend out ""

    # saturation
    lappend out "## 2. Saturation at 1.3 V" ""
    lappend out "The table below gives, for each device and case, the least margin |VDS| - |VDSAT|\
        over the device's units and, after the slash, the overdrive |VGS| - |VTH| of that unit,\
        both in mV. A margin at or below 0 is out of saturation. A unit whose VDS and VDSAT have\
        opposite signs conducts with drain and source reversed and is counted out of saturation.\
        Every unit's vectors are in units.txt of each operating-point run."
    lappend out ""
    set head "| Device | Units |"
    set rule "|---|---|"
    foreach {case corner passive temp kind} $cases {
        append head " $case |"
        append rule "---|"
    }
    lappend out $head $rule
    foreach group $groups {
        set row "| $group | [llength [dict get $units $group]] |"
        foreach {case corner passive temp kind} $cases {
            set r [dict get $records $case]
            if {![dict exists $r saturation]} { append row " void |"; continue }
            lassign [dict get $r saturation $group] instance margin overdrive reversed
            set text [format "%.1f / %.1f" $margin $overdrive]
            if {$reversed} {
                set text "reversed ([string toupper $instance])"
            } elseif {![saturated $margin $reversed]} {
                append text " out"
            }
            append row " $text |"
        }
        lappend out $row
    }
    lappend out ""

    # weak inversion
    set least {}
    set greatest {}
    foreach {case corner passive temp kind} $cases {
        set r [dict get $records $case]
        if {![dict exists $r weak] || ![llength [dict get $r weak]]} continue
        lassign [dict get $r weak] low high
        if {![llength $least] || $low < [lindex $least 0]} { set least [list $low $case] }
        if {![llength $greatest] || $high > [lindex $greatest 0]} { set greatest [list $high $case] }
    }
    lappend out "## 3. The margin in weak inversion" ""
    lappend out "BSIM4, as ngspice evaluates the kit's cards, gives VDSAT =\
        EsatL (Vgsteff + 2 kT/q) / (Abulk EsatL + Vgsteff + 2 kT/q) (its load routine, section\
        on the saturation drain voltage). In weak inversion Vgsteff falls towards 0 but the\
        2 kT/q term stays, so VDSAT does not fall below about 2 kT/q / Abulk however weak the\
        inversion. A unit whose overdrive in the table above is below $weak mV (some three\
        n kT/q) is in weak inversion, and its margin is VDS above that floor. Above $weak mV a\
        unit is in moderate or strong inversion, and its VDSAT lies above the floor."
    if {[llength $least]} {
        lappend out "" [format "In this run the units with an overdrive below %g mV read |VDSAT| from\
            %.1f mV (%s) to %.1f mV (%s)." $weak {*}$least {*}$greatest]
    }
    lappend out "" "The current of a weakly inverted device reaches 95 % of its saturated value only\
        at about 3 kT/q (71 mV at 0 C, 96 mV at 100 C), some 30 to 45 mV above the floor, so a\
        positive margin smaller than that leaves a unit in weak inversion at the edge of\
        saturation, not inside it."
    return $out
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

proc crossing::main {argv} {
    variable cases
    variable groups
    set start [clock milliseconds]
    set stamp "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    if {[llength $argv] != 1} { error "usage: tclsh benches/crossing.tcl DIR" }
    set dir [file normalize [lindex $argv 0]]
    file mkdir $dir
    set netlist [runs::netlist $dir]
    set units [runs::units $netlist $groups {nfet pfet}]

    set records [dict create]
    foreach {case corner passive temp kind} $cases {
        dict set records $case [run_case $dir $netlist $units $case]
    }
    set status [status $records]
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    set lines [report $stamp $records $units $seconds]
    runs::write_lines [file join $dir crossing.md] $lines
    return [list $status $lines]
}

runs::command crossing [info script]
