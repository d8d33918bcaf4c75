# ============================================================================
#  predictions.test -- predictions held against simulation
# ============================================================================
#
# benches/predictions.tcl: each tolerance just inside and just past on
# both sides, a factor of 2 and a swapped sign, the predictions file
# (tests/cases/predictions/) whole, cut and garbled, the tables and
# mismatch samples that the runs leave, and a run that voids. Also the
# run helpers of benches/runs.tcl that the .op and benches go through:
# the environment and settings kept, vectors, points.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches predictions.tcl]

set pr_cases [file join $kt_root tests cases predictions]
set pr_out   [file normalize [file join $kt_out predictions]]
file delete -force $pr_out
file mkdir $pr_out

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

proc pr_case {name} {
    global pr_cases
    return [file join $pr_cases $name]
}

# Verdict of one comparison
proc pr_verdict {figure predicted simulated} {
    return [lindex [predictions::judge $figure $predicted $simulated] 2]
}

# Figures of one kind of tolerance: {figure amount ...}
proc pr_kind {kind} {
    set out {}
    foreach {figure unit k amount corners} $predictions::figures {
        if {$k eq $kind} { lappend out $figure $amount }
    }
    return $out
}

# Simulated figures equal to the predictions of the good case
proc pr_simulated {predicted} {
    set sim [dict create]
    dict for {key value} $predicted {
        lassign $key figure corner
        set names [expr {[dict exists $predictions::against $figure] \
            ? [dict get $predictions::against $figure] : [list $figure]}]
        foreach name $names { dict set sim $corner $name $value }
    }
    return $sim
}

# Units of the groups the .op sums, as predictions::simulate reads them
proc pr_units {path} {
    set groups [lmap {group current gate_bus} $predictions::groups { set group }]
    return [runs::units $path $groups {nfet pfet pnp}]
}

# Message of an error, or "no error"
proc pr_error {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# ----------------------------------------------------------------------------
#  Tolerances
# ----------------------------------------------------------------------------

test predictions-1.1 {every ratio tolerance: met just inside, above and below} -body {
    set out {}
    foreach {figure amount} [pr_kind ratio] {
        lappend out [pr_verdict $figure 100 [expr {100 * (1 + 0.99 * $amount)}]] \
            [pr_verdict $figure 100 [expr {100 * (1 - 0.99 * $amount)}]] \
            [pr_verdict $figure -2 [expr {-2 * (1 + 0.99 * $amount)}]]
    }
    lsort -unique $out
} -result met
test predictions-1.2 {every ratio tolerance: a miss just past, above and below} -body {
    set out {}
    foreach {figure amount} [pr_kind ratio] {
        lappend out [pr_verdict $figure 100 [expr {100 * (1 + 1.01 * $amount)}]] \
            [pr_verdict $figure 100 [expr {100 * (1 - 1.01 * $amount)}]] \
            [pr_verdict $figure -2 [expr {-2 * (1 - 1.01 * $amount)}]]
    }
    lsort -unique $out
} -result miss
test predictions-1.3 {phase margin: 4.99 deg either way met, 5.01 deg a miss} -body {
    list [pr_verdict pm_deg 60 64.99] [pr_verdict pm_deg 60 55.01] \
        [pr_verdict pm_deg 60 65.01] [pr_verdict pm_deg 60 54.99]
} -result {met met miss miss}
test predictions-1.4 {the tolerances are those of the plan, the phase margin the one difference} -body {
    list [pr_kind difference] [pr_kind ratio]
} -result {{pm_deg 5} {i_q_ua 0.10 i_l_ua 0.10 i_3_ua 0.10 i_t_ua 0.10 i_2_ua 0.10 tap_mv 0.03 vref_mv 0.03 supply_ua 0.10 dvref_mv 0.40 line_mv 0.40 gain_os 0.10 gain_thesis 0.10 sigma_vref_mv 0.30 ugf_khz 0.25 cgb_pf 0.10 noise_uv 0.30}}
test predictions-1.5 {a factor of 2 either way is a miss for every figure} -body {
    set out {}
    foreach {figure unit kind amount corners} $predictions::figures {
        lappend out [pr_verdict $figure 60 120] [pr_verdict $figure 60 30]
    }
    lsort -unique $out
} -result miss
test predictions-1.6 {a swapped sign is a miss for every figure: gain, dvref, phase margin} -body {
    set out {}
    foreach {figure amount} [pr_kind ratio] {
        lappend out [pr_verdict $figure 5.956 -5.956] [pr_verdict $figure -0.36 0.36]
    }
    list [lsort -unique $out] [pr_verdict gain_os 5.956 -5.799] [pr_verdict dvref_mv -0.36 0.30] \
        [pr_verdict pm_deg 45 -45] [pr_verdict pm_deg -45 45]
} -result {miss miss miss miss miss}
test predictions-1.7 {the comparison reads as a ratio or a signed difference} -body {
    list [predictions::judge gain_os 5.0 5.25] [predictions::judge pm_deg 60 57.5]
} -result {{{ratio 1.0500} {ratio 1 +- 10 %} met} {{difference -2.500 deg} {+- 5 deg} met}}
test predictions-1.8 {a ratio to a zero prediction, a value not a number or an unknown figure fails} -body {
    list [pr_error {predictions::judge dvref_mv 0 0.3}] [pr_error {predictions::judge vref_mv 600 6O8.8}] \
        [pr_error {predictions::judge vref_mv "" 608.8}] [pr_error {predictions::judge psrr_db 50 52}]
} -result {{dvref_mv: a ratio to a prediction of 0} {vref_mv: '6O8.8' is not a number}\
    {vref_mv: '' is not a number} {no tolerance for figure 'psrr_db'}}

# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

test predictions-2.1 {simulation equal to every prediction: 32 rows met, status 0} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    lassign [predictions::compare $p [pr_simulated $p]] status rows
    list $status [llength $rows] [lsort -unique [lmap r $rows { lindex $r end }]]
} -result {0 32 met}
test predictions-2.2 {misses are findings, not faults: simulation at twice every prediction} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [dict map {corner names} [pr_simulated $p] { dict map {k v} $names { expr {2 * $v} } }]
    lassign [predictions::compare $p $sim] status rows
    list $status [lsort -unique [lmap r $rows { lindex $r end }]]
} -result {0 miss}
test predictions-2.3 {a simulated figure that is missing voids its row and fails} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [pr_simulated $p]
    dict unset sim ss:100 pm_deg
    lassign [predictions::compare $p $sim] status rows
    set void [lsearch -all -inline -index end $rows void]
    list $status $void [llength [lsearch -all -index end $rows met]]
} -result {1 {{pm_deg ss:100 pm_deg 69.2 - {no simulated figure} - void}} 31}
test predictions-2.4 {a garbled simulated figure voids its row and fails} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [pr_simulated $p]
    dict set sim tt:27 vref_mv 6O8.8
    lassign [predictions::compare $p $sim] status rows
    list $status [lsearch -all -inline -index end $rows void]
} -result {1 {{vref_mv tt:27 vref_mv 593.9 6O8.8 {vref_mv: '6O8.8' is not a number} - void}}}
test predictions-2.5 {a prediction missing from the dict voids its row} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [pr_simulated $p]
    dict unset p {line_mv tt:27}
    lassign [predictions::compare $p $sim] status rows
    list $status [lsearch -all -inline -index end $rows void]
} -result {1 {{line_mv tt:27 line_mv - - {no prediction} - void}}}
test predictions-2.6 {both taps against tap_mv; the one offset gain against each formula alone} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [pr_simulated $p]
    dict set sim tt:27 tap4_mv 700
    dict set sim tt:27 offset_gain 6.3
    lassign [predictions::compare $p $sim] status rows
    lmap r $rows {
        if {[lindex $r 0] ni {tap_mv gain_os gain_thesis}} continue
        list [lindex $r 2] [lindex $r end]
    }
} -result {{tap3_mv met} {tap4_mv miss} {offset_gain met} {offset_gain miss}}
test predictions-2.7 {noise against the noise bench's vn_1k_uv: 1.29 times the prediction met, 0.69 times a miss} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    set sim [pr_simulated $p]
    dict set sim tt:27 vn_1k_uv [expr {0.78 * 1.29}]
    dict set sim ss:100 vn_1k_uv [expr {0.84 * 0.69}]
    lassign [predictions::compare $p $sim] status rows
    lmap r [lsearch -all -inline -index 0 $rows noise_uv] { list [lindex $r 1] [lindex $r 2] [lindex $r end] }
} -result {{tt:27 vn_1k_uv met} {ss:100 vn_1k_uv miss}}

# ----------------------------------------------------------------------------
#  Predictions file
# ----------------------------------------------------------------------------

test predictions-3.1 {a whole file reads, both noise rows with it} -body {
    set p [predictions::read_predictions [pr_case good.tsv]]
    list [dict size $p] [dict get $p {gain_os tt:27}] [dict get $p {dvref_mv tt:0}] \
        [dict get $p {noise_uv tt:27}] [dict get $p {noise_uv ss:100}]
} -result {31 5.956 -0.36 0.78 0.84}
test predictions-3.2 {a file without the noise rows fails, naming both} -body {
    pr_error { predictions::read_predictions [pr_case no_noise.tsv] }
} -result {no_noise.tsv: no prediction of noise_uv at tt:27, noise_uv at ss:100}
test predictions-3.3 {a missing figure fails, named} -body {
    pr_error { predictions::read_predictions [pr_case missing_figure.tsv] }
} -result {missing_figure.tsv: no prediction of i_t_ua at tt:27}
test predictions-3.4 {a missing corner fails, named} -body {
    pr_error { predictions::read_predictions [pr_case missing_corner.tsv] }
} -result {missing_corner.tsv: no prediction of pm_deg at ss:100}
test predictions-3.5 {a garbled number fails, with its line} -body {
    pr_error { predictions::read_predictions [pr_case garbled_number.tsv] }
} -result {garbled_number.tsv line 9: vref_mv at tt:27: '593.9.1' is not a number}
test predictions-3.6 {a wrong header, one spaced out, or none at all fails} -body {
    list [pr_error { predictions::read_predictions [pr_case wrong_header.tsv] }] \
        [pr_error { predictions::read_predictions [pr_case spaced_header.tsv] }] \
        [pr_error { predictions::read_predictions [pr_case no_header.tsv] }]
} -result {{wrong_header.tsv line 2: header 'figure | corner | value | about | unit' is not 'figure | corner | value | unit | about', tab-separated}\
    {spaced_header.tsv line 2: header 'figure corner value unit about' is not 'figure | corner | value | unit | about', tab-separated}\
    {no_header.tsv: no header line}}
test predictions-3.7 {a wrong unit, a row twice, an unknown figure or corner, a short row fails} -body {
    lmap c {wrong_unit repeated_row unknown_figure unknown_corner short_row} {
        pr_error { predictions::read_predictions [pr_case $c.tsv] }
    }
} -result {{wrong_unit.tsv line 3: i_q_ua in 'mA', need uA}\
    {repeated_row.tsv line 34: gain_os at tt:27 is given twice}\
    {unknown_figure.tsv line 34: unknown figure 'psrr_db'}\
    {unknown_corner.tsv line 34: pm_deg at 'sf:0': not a corner of pm_deg (tt:27 ff:0 ff:100 ss:0 ss:100)}\
    {short_row.tsv line 6: 4 tab-separated fields, need 5 (figure, corner, value, unit, about)}}
test predictions-3.8 {no file fails} -body {
    pr_error { predictions::read_predictions [pr_case no_such_case.tsv] }
} -match glob -result {no predictions file at *no_such_case.tsv}
test predictions-3.9 {the command line fails on a garbled file before any simulation} -body {
    set dir [file join $pr_out garbled_run]
    list [pr_error { predictions::main [list -predictions [pr_case garbled_number.tsv] $dir] }] \
        [file exists $dir] [pr_error { predictions::main {} }]
} -result {{garbled_number.tsv line 9: vref_mv at tt:27: '593.9.1' is not a number} 0\
    {usage: tclsh benches/predictions.tcl ?-predictions FILE? DIR}}

# ----------------------------------------------------------------------------
#  Tables, samples and units
# ----------------------------------------------------------------------------

test predictions-4.1 {tc table: VREF at 0 and 100 C; a table cut before 100 C fails} -body {
    list [predictions::sweep_at [pr_case tc_good.txt] temp-sweep 0] \
        [predictions::sweep_at [pr_case tc_good.txt] temp-sweep 100] \
        [pr_error { predictions::sweep_at [pr_case tc_cut.txt] temp-sweep 100 }]
} -result {0.60873 0.6070262963 {tc_cut.txt: no row at temp-sweep 100}}
test predictions-4.2 {vdd table: VREF at 1.3 and 1.8 V; a part that starts above 1.3 V fails} -body {
    list [predictions::sweep_at [pr_case vdd_good.txt] v-sweep 1.3] \
        [predictions::sweep_at [pr_case vdd_good.txt] v-sweep 1.8] \
        [pr_error { predictions::sweep_at [pr_case vdd_part.txt] v-sweep 1.3 }] \
        [pr_error { predictions::sweep_at [pr_case vdd_good.txt] temp-sweep 1.3 }]
} -result {0.60866666667 0.609 {vdd_part.txt: no row at v-sweep 1.3}\
    {vdd_good.txt: header 'v-sweep bg_vref bg_ptat' is not 'temp-sweep bg_vref bg_ptat'}}
test predictions-4.3 {sigma: n - 1, the same in any order; one value fails} -body {
    list [predictions::sigma {600 606 612}] [predictions::sigma {612 600 606}] \
        [pr_error { predictions::sigma {600} }]
} -result {6.0 6.0 {sigma of 1 values}}
test predictions-4.4 {samples: three read with their seeds} -body {
    predictions::read_samples [pr_case samples_good] 3
} -result {{1 600.0000} {2 606.0000} {3 612.0000}}
test predictions-4.5 {samples: a missing, garbled, voided or repeated-seed sample fails, as does a wrong count} -body {
    list [pr_error { predictions::read_samples [pr_case samples_missing] 3 }] \
        [pr_error { predictions::read_samples [pr_case samples_garbled] 3 }] \
        [pr_error { predictions::read_samples [pr_case samples_void] 3 }] \
        [pr_error { predictions::read_samples [pr_case samples_same_seed] 3 }] \
        [pr_error { predictions::read_samples [pr_case samples_good] 2 }] \
        [pr_error { predictions::read_samples [pr_case samples_good] 4 }]
} -result {{sample 2: no command.log in tt_sample_2} {sample 3: vref_mv '61x.0000' is not a number}\
    {sample 2: 0 lines 'vref_mv = ...', need 1} {the 3 samples have 1 distinct seeds}\
    {3 sample folders, need 2} {sample 4: no command.log in tt_sample_4}}
test predictions-4.6 {units: each group's count, Q2 and the sliver MS5 in none} -body {
    set u [pr_units [pr_case open_units.spice]]
    list [dict map {group members} $u { llength $members }] [dict get $u Q1] \
        [lsearch -all -inline -index 0 [concat {*}[dict values $u]] xms5_1]
} -result {{M1 2 M2 2 M3 1 Q1 1 A5 1 A7 3} {{xq1_1 sky130_fd_pr__pnp_05v5_w3p40l3p40 pnp}} {}}
test predictions-4.7 {units of the drawn cell: every group, no MS5} -body {
    set u [pr_units [file join $kt_root cells kc_bandgap_open.spice]]
    list [dict keys $u] [lsearch -all -inline -index 0 [concat {*}[dict values $u]] xms5_1]
} -result {{M1 M2 M3 Q1 A5 A7} {}}
test predictions-4.8 {units: a group with no unit inside kc_bandgap_open fails} -body {
    pr_error { pr_units [pr_case open_no_a7.spice] }
} -result {open_no_a7.spice: kc_bandgap_open has no unit XA7_<k>}

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

test predictions-5.1 {a run whose netlist defines no kc_bandgap voids, op and bench alike} -body {
    set dir [file join $pr_out void]
    file mkdir $dir
    set before [array get ::env SIGNOFF_*]
    set netlist [pr_case open_no_a7.spice]
    set units [pr_units [file join $kt_root cells kc_bandgap_open.spice]]
    lassign [predictions::op $dir $netlist op tt 27 $units] op op_lines
    lassign [predictions::bench $dir $netlist vref vref tt 27] vref vref_lines
    list $op [string match "*void*" [lindex $op_lines end]] $vref [string match "*void*" [lindex $vref_lines end]] \
        [file exists [file join $dir op output.txt]] [expr {[array get ::env SIGNOFF_*] eq $before}]
} -result {void 1 void 1 1 1}
test predictions-5.2 {the .op of kc_bandgap at tt, 27 C gives every figure} -body {
    set dir [file join $pr_out cells]
    file mkdir $dir
    set netlist [runs::netlist $dir]
    lassign [predictions::op $dir $netlist op tt 27 [pr_units $netlist]] figures lines
    list [lsort [dict keys $figures]] [lsort -unique [lmap v [dict values $figures] { expr {$v > 0} }]]
} -result {{cgb_pf i_2_ua i_3_ua i_l_ua i_q_ua i_t_ua supply_ua tap3_mv tap4_mv vref_mv} 1}
test predictions-5.3 {sigma: signoff not on PATH voids, with the reason} -body {
    set saved $::env(PATH)
    array unset ::auto_execs signoff
    set ::env(PATH) [file join $pr_out no_tools]
    try {
        predictions::mismatch $pr_out no_signoff
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs signoff
    }
} -result {void {signoff is not on PATH}}
test predictions-5.4 {a run whose header can't be written voids and leaves SIGNOFF_* as they were} -body {
    set dir [file join $pr_out no_header]
    file mkdir $dir
    set ::env(SIGNOFF_SEED) 7
    set before [array get ::env SIGNOFF_*]
    try {
        lassign [runs::bench predictions $dir [pr_case open_no_a7.spice] vref vref [runs::point nokit 27]] \
            figures lines
        set after [array get ::env SIGNOFF_*]
    } finally {
        unset ::env(SIGNOFF_SEED)
    }
    list $figures [lindex $lines end] [expr {$after eq $before}]
} -result {void {predictions vref: void: kit::head: unknown corner 'nokit' (known: tt ss ff sf fs)} 1}
test predictions-5.5 {a setting of a run holds for that run alone; an unknown setting voids} -body {
    set dir [file join $pr_out settings]
    file mkdir $dir
    set before $bandgap::offset
    lassign [runs::bench predictions $dir [pr_case open_no_a7.spice] vref vref [runs::point tt 27] \
        {offset 0.001 offsets 0.001}] figures lines
    list $figures [lindex $lines end] [expr {$bandgap::offset == $before}]
} -result {void {predictions vref: void: bandgap has no setting 'offsets'} 1}
test predictions-5.6 {vectors of a pnp and of a MOSFET unit; a unit of another family fails} -body {
    list [runs::vector {xq1_1 sky130_fd_pr__pnp_05v5_w3p40l3p40 pnp} ie] \
        [runs::vector {xa5_1 sky130_fd_pr__nfet_01v8 nfet} id] \
        [pr_error { runs::vector {xra_1 sky130_fd_pr__res_xhigh_po_2p85 res} i }]
} -result {{@q.xdut.x1.xq1_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]} {@m.xdut.x1.xa5_1.msky130_fd_pr__nfet_01v8[id]}\
    {no vectors of a kit res (xra_1)}}
test predictions-5.7 {a point takes passive and case; an unknown or unpaired option fails} -body {
    list [runs::point ss 0 1.3 passive {-res low -cap low} case ss_low_0] [runs::point tt 27] \
        [pr_error { runs::point tt 27 1.8 vdd 1.3 }] [pr_error { runs::point tt 27 1.8 case }]
} -result {{corner ss temp 0 vdd 1.3 passive {-res low -cap low} case ss_low_0}\
    {corner tt temp 27 vdd 1.8 passive {} case tt} {runs::point: unknown option 'vdd'}\
    {runs::point: options come in pairs}}
test predictions-5.8 {the .op with no vectors to read voids before any simulation} -body {
    set dir [file join $pr_out no_vectors]
    file mkdir $dir
    lassign [runs::op predictions $dir [pr_case open_no_a7.spice] op [runs::point tt 27] {}] values lines
    list $values $lines [file exists [file join $dir op header.spice]]
} -result {void {{predictions op: void: no vectors to read}} 0}
