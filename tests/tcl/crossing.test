# ============================================================================
#  crossing.test -- tests of the crossing run of kc_bandgap
# ============================================================================
#
# benches/crossing.tcl: its cases and headers, the units it reads from a
# netlist (tests/cases/crossing/), each margin and limit just inside and
# just past, PMOS signs, the least picked in both orders, tables whole,
# cut and garbled, the report of a void, and two operating points with
# the kit's models on cases of ideal sources (a second or two each), and
# the command line without its folder.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches crossing.tcl]

set cx_cases [file join $kt_root tests cases crossing]
set cx_out   [file normalize [file join $kt_out crossing]]
file delete -force $cx_out
file mkdir $cx_out

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

proc cx_case {name} {
    global cx_cases
    return [file join $cx_cases $name]
}

proc cx_read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Message of an error, or "no error"
proc cx_error {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# Device vectors of units: {instance vds vdsat vgs vth ...} as a dict
proc cx_values {args} {
    set out [dict create]
    foreach {instance vds vdsat vgs vth} $args {
        foreach q {vds vdsat vgs vth} { dict set out ${q}_$instance [set $q] }
        dict set out id_$instance 1e-6
    }
    return $out
}

# Members of a group as runs::units gives them
proc cx_members {polarity args} {
    set out {}
    foreach instance $args {
        lappend out [list $instance sky130_fd_pr__${polarity}fet_01v8 ${polarity}fet]
    }
    return $out
}

# Units of crossing's groups, as crossing::main reads them
proc cx_units_of {path} {
    return [runs::units $path $crossing::groups {nfet pfet}]
}

# Margin of one NMOS unit, rounded to 0.1 uV, and whether it is saturated
proc cx_nmos {vds vdsat} {
    lassign [crossing::unit_margin [cx_values xa1_1 $vds $vdsat 0.7 0.5] xa1_1] margin overdrive reversed
    return [list [format %.4f $margin] [crossing::saturated $margin $reversed]]
}

# A case record with the figures given, every other figure in limits
proc cx_record {args} {
    set saturation [dict create]
    foreach group $crossing::groups {
        dict set saturation $group [list x[string tolower $group]_1 100.0 -50.0 0]
    }
    set record [dict create difference 0.1 vdd_min 1.1 pm 60 saturation $saturation voids {} notes {}]
    foreach {k v} $args { dict set record $k $v }
    return $record
}

# ----------------------------------------------------------------------------
#  Cases and headers
# ----------------------------------------------------------------------------

test crossing-1.1 {the seven cases: five of the corner table, two ss studies with low resistors and capacitors} -body {
    lmap {case corner passive temp kind} $crossing::cases { list $case [crossing::models $case] $temp }
} -result {{sf_0 {sf, res typ, cap typ} 0} {ss_0 {ss, res high, cap high} 0} {ff_100 {ff, res low, cap low} 100}\
    {ss_100 {ss, res high, cap high} 100} {fs_100 {fs, res typ, cap typ} 100}\
    {ss_low_0 {ss, res low, cap low (study)} 0} {ss_low_100 {ss, res low, cap low (study)} 100}}
test crossing-1.2 {each case runs vref at 1.3 and 1.8 V, vdd at 1.8 V, loop and the operating point at 1.3 V} -body {
    set crossing::runs
} -result {
        vref_1p3      vref   1.3
        vref_1p8      vref   1.8
        vdd_1p8       vdd    1.8
        loop_1p3      loop   1.3
        op_1p3        op     1.3
    }
test crossing-1.3 {the limits: 2 mV band, vdd_min 1.3 V, phase margin 55 deg} -body {
    list $crossing::band $crossing::vdd_max $crossing::pm_min
} -result {2.0 1.3 55}
test crossing-1.4 {a study's header loads ss with low resistors and capacitors, .temp and .param vdd of the run} -body {
    set run [file join $cx_out header_ss_low_0]
    set saved [runs::prepare $run [cx_case sat_cells.spice] [crossing::point ss_low_0 1.3]]
    set settings [lmap k {SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP} { set ::env($k) }]
    runs::restore $saved
    set text [cx_read [file join $run header.spice]]
    list [regexp {corners/ss\.spice} $text] [regexp {rescap/res_low__cap_low\.spice} $text] \
        [regexp {res_high} $text] [regexp -line {^\.temp 0$} $text] \
        [regexp -line {^\.param vdd=1\.3$} $text] $settings [expr {[array get ::env SIGNOFF_*] eq $saved}]
} -result {1 1 0 1 1 {1.3 ss_low_0 ss 0} 1}
test crossing-1.5 {a corner's header keeps the corner table's passives: ss with high} -body {
    set run [file join $cx_out header_ss_100]
    runs::restore [runs::prepare $run [cx_case sat_cells.spice] [crossing::point ss_100 1.8]]
    set text [cx_read [file join $run header.spice]]
    list [regexp {rescap/res_high__cap_high\.spice} $text] [regexp -line {^\.temp 100$} $text] \
        [regexp -line {^\.param vdd=1\.8$} $text]
} -result {1 1 1}
test crossing-1.6 {an unknown case fails} -body {
    cx_error { crossing::case_row tt_27 }
} -result {unknown case 'tt_27'}

# ----------------------------------------------------------------------------
#  Units
# ----------------------------------------------------------------------------

test crossing-2.1 {units of every group, MB, MF, MS left out, names in lower case} -body {
    set units [cx_units_of [cx_case open_units.spice]]
    lmap group $crossing::groups {
        list $group [llength [dict get $units $group]] [lindex [dict get $units $group] 0 2]
    }
} -result {{A1 2 nfet} {A2 1 nfet} {A3 1 pfet} {A4 1 pfet} {A5 1 nfet} {A6 3 pfet} {A7 1 nfet} {A8 1 nfet} {M1 2 pfet} {M2 1 pfet} {M3 1 pfet}}
test crossing-2.2 {a unit's instance and model as the vectors name them} -body {
    set unit [lindex [dict get [cx_units_of [cx_case open_units.spice]] A6] 0]
    list $unit [runs::vector $unit vdsat]
} -result {{xa6_1 sky130_fd_pr__pfet_01v8 pfet} {@m.xdut.x1.xa6_1.msky130_fd_pr__pfet_01v8[vdsat]}}
test crossing-2.3 {no unit of A7, a unit that is a resistor, the cell twice or no netlist fails} -body {
    list [cx_error { cx_units_of [cx_case open_no_a7.spice] }] \
        [cx_error { cx_units_of [cx_case open_resistor_unit.spice] }] \
        [cx_error { cx_units_of [cx_case open_twice.spice] }] \
        [regexp {^no netlist at } [cx_error { cx_units_of [cx_case nothing.spice] }]]
} -result {{open_no_a7.spice: kc_bandgap_open has no unit XA7_<k>}\
    {open_resistor_unit.spice line 12: XA3_1 is not a kit nfet or pfet ('sky130_fd_pr__res_xhigh_po_2p85')}\
    {open_twice.spice defines kc_bandgap_open 2 times} 1}
test crossing-2.4 {a netlist without kc_bandgap_open fails} -body {
    cx_error { cx_units_of [cx_case op_good.txt] }
} -result {op_good.txt does not define kc_bandgap_open}
test crossing-2.5 {a unit that names no kit device fails with its line} -body {
    set text [string map {"sky130_fd_pr__nfet_01v8  W=80.31 L=5.75\nXMB_1" "nfet_01v8  W=80.31 L=5.75\nXMB_1"} \
        [cx_read [cx_case open_units.spice]]]
    set path [file join $cx_out open_no_model.spice]
    runs::write_lines $path [list $text]
    cx_error { cx_units_of $path }
} -result {open_no_model.spice line 18: XA7_1 names no kit device}

# ----------------------------------------------------------------------------
#  Margins
# ----------------------------------------------------------------------------

test crossing-3.1 {margin 0.1 mV above 0 is saturated, 0.1 mV below and exactly 0 are not} -body {
    list [cx_nmos 0.2001 0.2] [cx_nmos 0.1999 0.2] [cx_nmos 0.2 0.2]
} -result {{0.1000 1} {-0.1000 0} {0.0000 0}}
test crossing-3.2 {PMOS with negative VDS, VDSAT, VGS and VTH: magnitudes, not reversed, as with positive ones} -body {
    set signed   [crossing::unit_margin [cx_values xa6_1 -0.5 -0.1 -0.9 -0.8] xa6_1]
    set positive [crossing::unit_margin [cx_values xa6_1 0.5 0.1 0.9 0.8] xa6_1]
    list [lmap v $signed { format %.3f $v }] [lmap v $positive { format %.3f $v }]
} -result {{400.000 100.000 0.000} {400.000 100.000 0.000}}
test crossing-3.3 {PMOS just inside and just past 0 with negative signs} -body {
    set out {}
    foreach vds {-0.1001 -0.0999} {
        lassign [crossing::unit_margin [cx_values xa6_1 $vds -0.1 -0.9 -0.8] xa6_1] margin overdrive reversed
        lappend out [format %.4f $margin] [crossing::saturated $margin $reversed]
    }
    set out
} -result {0.1000 1 -0.1000 0}
test crossing-3.4 {VDS and VDSAT of opposite signs, either way, is reversed and out of saturation} -body {
    set out {}
    foreach {vds vdsat} {-0.5 0.1 0.5 -0.1} {
        lassign [crossing::unit_margin [cx_values xa1_1 $vds $vdsat 0.7 0.5] xa1_1] margin overdrive reversed
        lappend out $reversed [crossing::saturated $margin $reversed]
    }
    set out
} -result {1 0 1 0}
test crossing-3.5 {least over units: margins 50 and 30 mV in both orders give the 30 mV unit} -body {
    set values [cx_values xa1_1 0.15 0.1 0.7 0.5 xa1_2 0.13 0.1 0.7 0.5]
    lmap order {{xa1_1 xa1_2} {xa1_2 xa1_1}} {
        lassign [crossing::least $values [cx_members n {*}$order]] instance margin
        list $instance [format %.1f $margin]
    }
} -result {{xa1_2 30.0} {xa1_2 30.0}}
test crossing-3.6 {least over units: a reversed unit below a smaller margin, in both orders} -body {
    set values [cx_values xa1_1 -0.9 0.1 0.7 0.5 xa1_2 0.13 0.1 0.7 0.5]
    lmap order {{xa1_1 xa1_2} {xa1_2 xa1_1}} {
        lindex [crossing::least $values [cx_members n {*}$order]] 0
    }
} -result {xa1_1 xa1_1}
test crossing-3.7 {least over groups: unequal least margins in both orders give the lesser group} -body {
    set a [dict create A5 {xa5_1 138.0 -22.0 0} A7 {xa7_1 129.7 -50.4 0}]
    set b [dict create A7 {xa7_1 129.7 -50.4 0} A5 {xa5_1 138.0 -22.0 0}]
    list [lrange [crossing::worst $a] 0 2] [lrange [crossing::worst $b] 0 2]
} -result {{A7 xa7_1 129.7} {A7 xa7_1 129.7}}
test crossing-3.8 {a missing device vector or a value that is not a number fails} -body {
    set values [cx_values xa1_1 0.15 0.1 0.7 0.5]
    dict unset values vdsat_xa1_1
    set garbled [cx_values xa1_1 0.15 0.1O 0.7 0.5]
    list [cx_error { crossing::unit_margin $values xa1_1 }] \
        [cx_error { crossing::saturation $garbled [dict create A1 [cx_members n xa1_1]] }]
} -result {{no value vdsat_xa1_1 in the operating point} {vdsat_xa1_1: '0.1O' is not a number}}
test crossing-3.9 {a group of the list with no units fails} -body {
    cx_error { crossing::saturation [cx_values xa1_1 0.15 0.1 0.7 0.5] [dict create A1 [cx_members n xa1_1]] }
} -result {no units of A2}

test crossing-3.10 {weak-inversion VDSAT: least and greatest of the units below -100 mV overdrive, in both orders} -body {
    set values [cx_values xa1_1 0.5 0.040 0.5 0.7 xa1_2 0.5 -0.055 -0.45 -0.7 xa1_3 0.5 0.150 0.7 0.5]
    lmap order {{xa1_1 xa1_2 xa1_3} {xa1_3 xa1_2 xa1_1}} {
        lmap v [crossing::weak_vdsat $values [dict create A1 [cx_members n {*}$order]]] { format %.1f $v }
    }
} -result {{40.0 55.0} {40.0 55.0}}
test crossing-3.11 {weak-inversion VDSAT: an overdrive of -99.9 mV is not weak, -100.1 mV is; none gives nothing} -body {
    set values [cx_values xa1_1 0.5 0.040 0.6001 0.7 xa1_2 0.5 0.045 0.5999 0.7]
    list [crossing::weak_vdsat $values [dict create A1 [cx_members n xa1_1]]] \
        [lmap v [crossing::weak_vdsat $values [dict create A1 [cx_members n xa1_2]]] { format %.1f $v }]
} -result {{} {45.0 45.0}}

# ----------------------------------------------------------------------------
#  Operating-point tables
# ----------------------------------------------------------------------------

set cx_names {vds_xa1_1 vdsat_xa1_1 vgs_xa1_1 vth_xa1_1 id_xa1_1 vds_xa6_1 vdsat_xa6_1 vgs_xa6_1 vth_xa6_1 id_xa6_1}

test crossing-4.1 {a whole table reads: margins 190 and 950 mV} -body {
    set values [runs::read_row [cx_case op_good.txt] $cx_names]
    lmap instance {xa1_1 xa6_1} { format %.1f [lindex [crossing::unit_margin $values $instance] 0] }
} -result {190.0 950.0}
test crossing-4.2 {a garbled value, a row cut short, no rows or no table fails} -body {
    list [cx_error { runs::read_row [cx_case op_garbled.txt] $cx_names }] \
        [cx_error { runs::read_row [cx_case op_cut.txt] $cx_names }] \
        [cx_error { runs::read_row [cx_case op_no_rows.txt] $cx_names }] \
        [cx_error { runs::read_row [cx_case op_none.txt] $cx_names }]
} -result {{op_garbled.txt line 2: '5.0O00000000e-02' is not a number}\
    {op_cut.txt line 2: 8 values, need 11 (cut short or garbled)}\
    {op_no_rows.txt has no rows} {no table op_none.txt: the deck did not write it}}
test crossing-4.3 {a table without a vector that is asked for fails on its header} -body {
    regexp {^op_good.txt: header } [cx_error { runs::read_row [cx_case op_good.txt] [list {*}$cx_names vds_xa2_1] }]
} -result 1

# ----------------------------------------------------------------------------
#  Judgement
# ----------------------------------------------------------------------------

test crossing-5.1 {VREF difference 1.999 mV either sign met, 2.001 mV either sign a miss} -body {
    lmap low {601.999 598.001 602.001 597.999} {
        llength [crossing::misses [cx_record difference [crossing::difference $low 600.000]]]
    }
} -result {0 0 1 1}
test crossing-5.2 {the difference is VREF at 1.3 V less VREF at 1.8 V, signed} -body {
    list [format %.3f [crossing::difference 607.373 607.460]] [crossing::misses [cx_record difference -2.5]]
} -result {-0.087 {{VREF moves -2.500 mV from 1.8 V to 1.3 V, past 2 mV}}}
test crossing-5.3 {a VREF that is not a number fails} -body {
    list [cx_error { crossing::difference 6O7.3 607.4 }] [cx_error { crossing::difference 607.3 "" }]
} -result {{VREF '6O7.3' is not a number} {VREF '' is not a number}}
test crossing-5.4 {vdd_min 1.300 V met, 1.301 V a miss; phase margin 55 deg met, 54.99 deg a miss} -body {
    list [crossing::misses [cx_record vdd_min 1.300]] [crossing::misses [cx_record vdd_min 1.301]] \
        [crossing::misses [cx_record pm 55]] [crossing::misses [cx_record pm 54.99]]
} -result {{} {{vdd_min 1.301 V is above 1.3 V}} {} {{phase margin 54.99 deg at 1.3 V is below the 55 deg of the pm row}}}
test crossing-5.5 {least margin 0.1 mV met, 0 and -0.1 mV a miss, a reversed unit a miss} -body {
    lmap least {{xa1_1 0.1 -50 0} {xa1_1 0.0 -50 0} {xa1_1 -0.1 -50 0} {xa1_2 340 -346 1}} {
        crossing::misses [cx_record saturation [dict create A1 $least]]
    }
} -result {{} {{A1: XA1_1 out of saturation, margin 0.0 mV}} {{A1: XA1_1 out of saturation, margin -0.1 mV}}\
    {{A1: XA1_2 runs with drain and source reversed}}}

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

# Records of every case: met, but for the case named, which voids
proc cx_records {void_case} {
    set records [dict create]
    foreach {case corner passive temp kind} $crossing::cases {
        set r [cx_record vref_low 600.1 vref_high 600.0 ugf 300]
        if {$case eq $void_case} {
            dict unset r saturation
            dict set r voids [list "${case}_op_1p3: crossing ${case}_op_1p3: void: a guard failed, no figure"]
        }
        dict set records $case $r
    }
    return $records
}

proc cx_units {} {
    set units [dict create]
    foreach group $crossing::groups { dict set units $group [cx_members n x[string tolower $group]_1] }
    return $units
}

test crossing-6.1 {every case met: status 0, first line the stamp, one row a case} -body {
    set lines [crossing::report "2026-01-01 00:00 UTC" [cx_records none] [cx_units] 40]
    list [crossing::status [cx_records none]] [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\| (sf|ss|ff|fs)_.* \| met \|$}]] \
        [lsearch -inline $lines {*cases met*}]
} -result {0 {crossing 2026-01-01 00:00 UTC} 7 {7 cases met, 0 missed, 0 void; wall time 40 s.}}
test crossing-6.2 {a void run: status 1, its case void with its reason, its cells void, never a pass} -body {
    set records [cx_records fs_100]
    set lines [crossing::report "2026-01-01 00:00 UTC" $records [cx_units] 40]
    set row [lsearch -inline $lines {| fs_100 |*}]
    list [crossing::status $records] [lrange [split $row |] end-6 end] \
        [lsearch -inline $lines {*cases met*}] [lsearch -inline $lines {Void at*}] \
        [llength [lsearch -all -regexp $lines {^\| [AM][0-9] \|.* void \|}]]
} -result {1 {{ 1.100 } { 60.00 } { 300.00 } { void } { void } { void } {}} {6 cases met, 0 missed, 1 void; wall time 40 s.}\
    {Void at fs_100: fs_100_op_1p3: crossing fs_100_op_1p3: void: a guard failed, no figure} 11}
test crossing-6.3 {a miss is listed with its case and the saturation table marks it out} -body {
    set records [cx_records none]
    dict set records ss_0 saturation A1 {xa1_1 -12.5 -40.0 0}
    set lines [crossing::report "2026-01-01 00:00 UTC" $records [cx_units] 40]
    list [crossing::status $records] [lsearch -inline $lines {Miss at*}] \
        [lindex [split [lsearch -inline $lines {| A1 |*}] |] 4]
} -result {0 {Miss at ss_0: A1: XA1_1 out of saturation, margin -12.5 mV.} { -12.5 / -40.0 out }}
test crossing-6.5 {weak-inversion VDSAT over cases: the least and greatest with their cases, in both orders} -body {
    set out {}
    foreach {first second} {{37.5 39.8} {50.9 54.3} {50.9 54.3} {37.5 39.8}} {
        set records [cx_records none]
        dict set records sf_0 weak $first
        dict set records fs_100 weak $second
        dict set records ss_0 weak {}
        set lines [crossing::report "2026-01-01 00:00 UTC" $records [cx_units] 40]
        lappend out [lsearch -inline $lines {In this run*}]
    }
    set out
} -result {{In this run the units with an overdrive below -100 mV read |VDSAT| from 37.5 mV (sf_0) to 54.3 mV (fs_100).}\
    {In this run the units with an overdrive below -100 mV read |VDSAT| from 37.5 mV (fs_100) to 54.3 mV (sf_0).}}
test crossing-6.4 {the report says the two ss cases with low passives are a study, not a corner} -body {
    set lines [crossing::report "2026-01-01 00:00 UTC" [cx_records none] [cx_units] 40]
    regexp {moves resistors and capacitors with the MOS corner.*are a study, not a corner} [join $lines]
} -result 1

# ----------------------------------------------------------------------------
#  Operating points with the kit's models
# ----------------------------------------------------------------------------

test crossing-7.1 {ideal sources at sf, 0 C, 1.3 V: XA1_2 reversed, XA6_1 in triode, every other unit saturated} -body {
    set netlist [cx_case sat_cells.spice]
    set units [cx_units_of $netlist]
    lassign [crossing::op $cx_out $netlist sat_cells sf_0 1.3 $units] values lines
    set sat [crossing::saturation $values $units]
    set good [lmap group $crossing::groups {
        if {$group in {A1 A6}} continue
        lassign [dict get $sat $group] instance margin overdrive reversed
        crossing::saturated $margin $reversed
    }]
    set misses [crossing::misses [list saturation $sat]]
    list [lsort -unique $good] [format %.4f [dict get $values vds_xa6_1]] \
        [expr {[lindex [dict get $sat A6] 1] < 0}] [llength $misses] [lindex $misses 0] \
        [regexp {^A6: XA6_1 out of saturation, margin -[0-9.]+ mV$} [lindex $misses 1]]
} -result {1 0.0100 1 2 {A1: XA1_2 runs with drain and source reversed} 1}
test crossing-7.2 {device vectors that ngspice cannot find void the operating point, with its error} -body {
    set netlist [cx_case sat_moved.spice]
    lassign [crossing::op $cx_out $netlist sat_moved sf_0 1.3 [cx_units_of $netlist]] values lines
    list $values [regexp {^crossing sat_moved: void: op: ngspice: Error: no such device or model name m\.xdut\.x1\.xa1_1\.} \
        [lindex $lines end]]
} -result {void 1}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

test crossing-8.1 {the command line without DIR prints its usage as a void and exits 1} -body {
    catch {exec [info nameofexecutable] [file join $kt_root benches crossing.tcl] 2>@1} out opts
    list [lrange [dict get $opts -errorcode] 0 0] [lindex [dict get $opts -errorcode] 2] [lindex [split $out \n] 0]
} -result {CHILDSTATUS 1 {crossing: void: usage: tclsh benches/crossing.tcl DIR}}
