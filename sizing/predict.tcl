# ============================================================================
#  predict.tcl -- the program's figures at kc_bandgap's drawn sizes
# ============================================================================
#
#   tclsh sizing/predict.tcl ?-fits FITS.tsv? ?-sizes FILE? ?-solution FILE?
#       ?-out FILE? ?-arrays TSV?
#
# Takes the sizes that the schematic and the layout are drawn from
# (cells/kc_bandgap.sizes.tcl), turns them back into the program's
# variables, and evaluates every figure of the program there with the fits
# of the last `make size`. The currents follow from the drawn sizes as
# the circuit sets them: I_Q from the ptat condition, I_L and I_3 from the
# core, I_B from MB's copy of I_L, I_T and I_2 from A8's mirrors. Writes
# sizing/predictions.tsv, which benches/predictions.tcl holds against
# simulation. Exit status 0 written, 1 any error.

package require Tcl 8.6
set predict_dir [file dirname [file normalize [info script]]]
set predict_root [file dirname $predict_dir]
source [file join $predict_dir quantise.tcl]

namespace eval predict {
    # Program variables of each drawn transistor: width, length
    variable widths {
        M1 {W_M L_M}   M3 {W_M3 L_M}   A1 {W_A1 L_A1}   A3 {W_A3 L_A3}
        A5 {W_A5 L_A5} A6 {W_A6 L_A6}  A7 {W_A7 -}      A8 {W_A8 -}
    }
    # Devices the program sizes that the drawing leaves out: the thesis's
    # start-up (P1 .. P3), whose values are the solution's
    variable undrawn {W_P1 W_P2 W_P3 L_P2}
    # Corners of the figures
    variable corners {tt:27 ff:0 ff:100 ss:0 ss:100}
}

# ----------------------------------------------------------------------------
#  Sizes file
# ----------------------------------------------------------------------------

# The sizes dict of a sizes file, checked for every entry the figures need
proc predict::read_sizes {path} {
    if {![file readable $path]} { error "predict: no sizes file at $path" }
    set i [interp create -safe]
    try {
        set f [open $path r]
        set text [read $f]
        close $f
        if {[catch {$i eval $text} err]} { error "predict: $path does not read as Tcl: $err" }
        if {![$i eval {info exists kc_bandgap_sizes}]} { error "predict: $path sets no kc_bandgap_sizes" }
        set s [$i eval {set kc_bandgap_sizes}]
    } finally {
        interp delete $i
    }
    foreach k {N res_w res_l res mos mim} {
        if {![dict exists $s $k]} { error "predict: $path has no entry $k" }
    }
    foreach k {R1 Ra Rb Rc Rd R3a R3b Rz} {
        if {![dict exists $s res $k]} { error "predict: $path has no resistor $k" }
        set n [dict get $s res $k]
        if {![string is integer -strict $n] || $n < 1} { error "predict: resistor $k has '$n' units, need a whole number >= 1" }
    }
    foreach k {res_w res_l} {
        set x [dict get $s $k]
        if {![string is double -strict $x] || !($x > 0)} { error "predict: $k '$x' is not a positive number" }
    }
    foreach t {M1 M2 M3 MB A1 A2 A3 A4 A5 A6 A7 A8} {
        if {![dict exists $s mos $t]} { error "predict: $path has no transistor $t" }
        set d [dict get $s mos $t]
        if {[llength $d] != 5} { error "predict: transistor $t is '$d', need {type w l units stack}" }
        lassign $d type w l units stack
        foreach x [list $w $l] {
            if {![string is double -strict $x] || !($x > 0)} { error "predict: transistor $t: '$x' is not a positive number" }
        }
        if {![string is integer -strict $units] || $units < 1} { error "predict: transistor $t has '$units' units" }
    }
    if {![dict exists $s mim Cc] || [llength [dict get $s mim Cc]] != 3} { error "predict: $path has no Cc {w l units}" }
    if {[dict get $s res Ra] != [dict get $s res Rc] || [dict get $s res Rb] != [dict get $s res Rd]} {
        error "predict: the dividers differ (Ra [dict get $s res Ra], Rc [dict get $s res Rc], Rb [dict get $s res Rb], Rd [dict get $s res Rd])"
    }
    return $s
}

# Whole width of transistor t (its units side by side)
proc predict::width {s t} {
    lassign [dict get $s mos $t] type w l units stack
    return [expr {double($w) * $units}]
}

# ----------------------------------------------------------------------------
#  The drawn point
# ----------------------------------------------------------------------------

# The program's variables at the drawn sizes: widths, lengths, resistors
# at tt, 27 C (MOhm), Cc by area (pF), and the currents the circuit sets
# (uA). sol gives the undrawn devices. Needs gp's fits in use.
proc predict::point {s sol} {
    variable widths
    variable undrawn
    set v [dict create]
    foreach {t vars} $widths {
        lassign $vars wv lv
        dict set v $wv [predict::width $s $t]
        if {$lv ne "-"} { dict set v $lv [lindex [dict get $s mos $t] 2] }
    }
    foreach k $undrawn {
        if {![dict exists $sol $k]} { error "predict: the solution has no $k" }
        dict set v $k [dict get $sol $k]
    }
    # Resistors: counts of one unit at tt, 27 C
    set w [dict get $s res_w]
    set rsh [posy::eval [gp::rsh [posy::var W_R] tt:27] [dict create W_R $w]]
    set Ru [expr {$rsh * [dict get $s res_l] / $w}]
    set r [dict get $s res]
    dict set v W_R $w
    dict set v R_1 [expr {[dict get $r R1] * $Ru}]
    dict set v R_ab [expr {([dict get $r Ra] + [dict get $r Rb]) * $Ru}]
    dict set v R_b [expr {[dict get $r Rb] * $Ru}]
    dict set v R_3 [expr {([dict get $r R3a] + [dict get $r R3b]) * $Ru}]
    dict set v R_3b [expr {[dict get $r R3b] * $Ru}]
    dict set v R_z [expr {[dict get $r Rz] * $Ru}]
    # Miller capacitor by area, as the program counts it
    lassign [dict get $s mim Cc] cw cl cn
    dict set v Cc [expr {$cw * $cl * $cn * [kit::camimc tt] * 1e12}]
    # Currents: the ptat condition, the core, the bias mirrors
    set IQ [expr {$gp::k_q * 300.15 * $gp::D / [dict get $v R_1]}]
    set veb [gp::num veb pnp_05v5 tt:27 - $IQ]
    set IL [expr {$IQ + $veb / [dict get $v R_ab]}]
    dict set v I_Q $IQ
    dict set v I_L $IL
    dict set v I_3 [expr {double([dict get $v W_M3]) / [dict get $v W_M] * $IL}]
    set IB [expr {[predict::width $s MB] / ($quantise::mb_scale * [dict get $v W_M]) * $IL}]
    dict set v I_B $IB
    dict set v I_T [expr {$IB * [dict get $v W_A5] / [dict get $v W_A8]}]
    dict set v I_2 [expr {$IB * [dict get $v W_A7] / [dict get $v W_A8]}]
    return $v
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Rows {figure corner value unit about} of the program at point v
proc predict::rows {r s} {
    variable corners
    set v [dict get $r values]
    set ex [dict get $r prob exprs]
    set f [size::figures $r]
    set pi [expr {acos(-1)}]
    set rows {}
    foreach {k unit about} {
        I_Q uA {emitter current of Q1}
        I_L uA {current of M1 and of M2}
        I_3 uA {current of M3}
        I_T uA {OTA tail current}
        I_2 uA {OTA second-stage current}
    } { lappend rows [list [string tolower $k]_ua tt:27 [dict get $v $k] $unit $about] }
    lappend rows [list tap_mv tt:27 [expr {[dict get $f tap,tt:27] * 1e3}] mV "both taps, (Rb / R_ab) VEB1"]
    lappend rows [list vref_mv tt:27 [expr {[dict get $f vref,27] * 1e3}] mV "VREF"]
    lappend rows [list supply_ua tt:27 [dict get $f supply,tt:27] uA "supply current, start-up left out"]
    foreach T {0 100} {
        lappend rows [list dvref_mv tt:$T [expr {([dict get $f vref,$T] - [dict get $f vref,27]) * 1e3}] mV \
            "VREF at $T C less VREF at 27 C"]
    }
    lappend rows [list line_mv tt:27 [expr {[dict get $f line,tt:27] * 1e3}] mV "VREF(1.8 V) - VREF(1.3 V)"]
    lappend rows [list gain_os tt:27 [dict get $f gain_os] V/V "offset gain, the derivation's exact form"]
    set m3 [expr {[dict get $v W_M3] / [dict get $v W_M]}]
    lappend rows [list gain_thesis tt:27 [expr {$m3 * [dict get $v R_3] / [dict get $v R_1] * [dict get $v R_ab] / [dict get $v R_b]}] \
        V/V "offset gain, the thesis's (R3 / R1)(R2 / Rb) with R2 = R_ab, times m3"]
    lappend rows [list sigma_vref_mv tt:27 [expr {[dict get $f sigma] * 1e3}] mV "sigma(VREF), root-sum-square of the terms"]
    foreach ct $corners {
        lappend rows [list pm_deg $ct [dict get $f pm,$ct] deg "phase margin, 90 deg less the budget"]
        set wu [posy::eval [dict get $ex wu,$ct] $v]
        lappend rows [list ugf_khz $ct [expr {$wu / (2 * $pi) * 1e3}] kHz "unity-gain frequency w_u / 2 pi"]
        lappend rows [list cgb_pf $ct [dict get $f cgb,$ct] pF "gate bus, cgg of M1 + M2 + M3"]
    }
    lappend rows [list noise_uv tt:27 [expr {[dict get $f noise,tt:27] * 1e6}] uV/rtHz "output noise at 1 kHz"]
    lappend rows [list noise_uv ss:100 [expr {[dict get $f noise,ss:100] * 1e6}] uV/rtHz "output noise at 1 kHz"]
    return $rows
}

# Each transistor whose drawn W, L or I lies outside the fit it reads
proc predict::outside {prob table v} {
    set out {}
    foreach x [gp::out_of_range $prob $table $v] {
        lappend out [format "%s %s at %s = %.4g outside %s..%s" [dict get $x scope] [dict get $x variable] \
            [dict get $x corner] [dict get $x value] [dict get $x min] [dict get $x max]]
    }
    return [lsort -unique $out]
}

proc predict::write {path rows notes header} {
    set f [open $path.tmp w]
    foreach l $header { puts $f "# $l" }
    foreach n $notes { puts $f "# note: $n" }
    puts $f [join {figure corner value unit about} \t]
    foreach r $rows {
        lassign $r name ct value unit about
        puts $f [join [list $name $ct [format %.6g $value] $unit $about] \t]
    }
    close $f
    file rename -force $path.tmp $path
}

proc predict::main {argv} {
    global predict_root predict_dir
    set o [dict create fits [file join $predict_root build sizing 3x3_nmos fits_final.tsv] \
        sizes [file join $predict_root cells kc_bandgap.sizes.tcl] \
        solution [file join $predict_dir solution.tcl] \
        out [file join $predict_dir predictions.tsv] \
        arrays [file join $predict_dir pnp_arrays.tsv]]
    if {[llength $argv] % 2} { error "predict: options come in pairs" }
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $o $key]} { error "predict: unknown option '$k'" }
        dict set o $key $v
    }
    dict with o {}
    if {![file exists $fits]} { error "predict: no fit table at $fits (make size writes it)" }
    if {![file exists $solution]} { error "predict: no solution at $solution" }
    set s [predict::read_sizes $sizes]
    unset -nocomplain kc_bandgap_sizes
    source $solution
    set sol $kc_bandgap_sizes
    set table [fit::read_table $fits]
    set p [gp::params {}]
    dict set p array [dict get $sol array]
    dict set p ota [dict get $sol ota]
    set arraytab [gp::arrays $arrays]
    if {[dict get $arraytab [dict get $sol array] N] != [dict get $s N]} {
        error "predict: the sizes draw N = [dict get $s N], the solution's array has N = [dict get $arraytab [dict get $sol array] N]"
    }
    # Once for the fits and D, then at the drawn point for its alpha and lambda
    gp::build $table $p area $sol $arraytab
    set v [predict::point $s $sol]
    set prob [gp::build $table $p area $v $arraytab]
    set r [dict create values $v prob $prob params $p]
    set rows [predict::rows $r $s]
    set notes [predict::outside $prob $table $v]
    set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    predict::write $out $rows $notes [list \
        "Generated by sizing/predict.tcl (run \"predict $stamp UTC\") from [file tail $sizes]" \
        "and the fit table of the last make size; do not edit. The program's figures at the" \
        "drawn sizes; benches/predictions.tcl holds them against simulation."]
    puts "predict: [llength $rows] figures written to $out"
    foreach n $notes { puts "predict: note: $n" }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {predict::main $argv} rc]} {
        puts stderr $::errorInfo
        exit 1
    }
    exit $rc
}
