# ============================================================================
#  predict.test -- the program's figures at the drawn sizes
# ============================================================================
#
# sizing/predict.tcl on made-up fits (tests/cases/gp/fits_made_up.tsv with
# every corner row) and the sizes of tests/cases/predict, with variants of
# them written at run time.
package require tcltest
namespace import -force tcltest::*
set gpcases [file join $kt_root tests cases gp]
set pcases  [file join $kt_root tests cases predict]
set pdir    [file join $kt_out predict]
file delete -force $pdir
file mkdir $pdir

source [file join $kt_root sizing predict.tcl]
source [file join $gpcases corner_rows.tcl]
set ptable_path [corner_rows::write [file join $gpcases fits_made_up.tsv] [file join $pdir fits.tsv]]
set ptable [fit::read_table $ptable_path]

# gp's state at its start point, NMOS pair, 3 x 3 array
set pparams [dict merge [gp::params {}] {array 3x3 ota nmos}]
set parrays [gp::arrays [file join $kt_root sizing pnp_arrays.tsv]]
gp::build $ptable $pparams area $gp::start $parrays
set psol {W_P1 1 W_P2 1 W_P3 1 L_P2 0.5}

# Variants of the good sizes, written into the test's folder: name, then
# a regsub pattern and its replacement on the good file's text
proc predict_variant {name pattern replacement} {
    global pcases pdir
    set f [open [file join $pcases sizes_good.tcl] r]
    set text [read $f]
    close $f
    if {![regsub -line $pattern $text $replacement text]} { error "variant $name: '$pattern' does not match" }
    set path [file join $pdir $name.tcl]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc predict_error {args} {
    set rc [catch {{*}$args} e]
    list $rc $e
}

# ---------------------------------------------------------------------------
#  Sizes file
# ---------------------------------------------------------------------------

test predict-1.1 {the drawn sizes read, with every resistor and transistor} -body {
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    list [dict get $s res Rz] [lrange [dict get $s mos A6] 0 end] [predict::width $s A6]
} -result {5 {pfet 98.16 0.61 26 1} 2552.16}

test predict-1.2 {a sizes file without Rz fails naming it} -body {
    predict_error predict::read_sizes [predict_variant no_rz {^\s*Rz\s+\d+\s*$} {}]
} -result {1 {predict: * has no resistor Rz}} -match glob

test predict-1.3 {a garbled unit count fails} -body {
    predict_error predict::read_sizes [predict_variant garbled {R1   3$} {R1   3x}]
} -result {1 {predict: resistor R1 has '3x' units, need a whole number >= 1}}

test predict-1.4 {unequal dividers fail} -body {
    predict_error predict::read_sizes [predict_variant unequal {Rd   28$} {Rd   29}]
} -result {1 {predict: the dividers differ (Ra 1, Rc 1, Rb 28, Rd 29)}}

test predict-1.5 {a file cut short and a missing file fail} -body {
    list [lindex [predict_error predict::read_sizes [predict_variant cut {^\s*mos \{$} {    mos \{ \{}]] 0] \
        [predict_error predict::read_sizes [file join $pcases no_such.tcl]]
} -result {1 {1 {predict: no sizes file at */no_such.tcl}}} -match glob

# ---------------------------------------------------------------------------
#  The drawn point
# ---------------------------------------------------------------------------

# Hand figures: widths are units x width; the unit resistor is rsh x L / W
# from the made-up rsh row at tt, 27 C; I_Q = (k/q) T0 ln 8 / R1.
test predict-2.1 {widths, lengths, resistors and Cc of the drawn point by hand} -body {
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    set v [predict::point $s $psol]
    set rsh [posy::eval [gp::rsh [posy::var W_R] tt:27] {W_R 2.85}]
    set Ru [expr {$rsh * 15.04 / 2.85}]
    set want [dict create W_M 118.8 L_M 3.58 W_M3 89.1 W_A1 385.84 W_A6 2552.16 L_A6 0.61 W_A7 147.52 \
        R_1 [expr {3 * $Ru}] R_ab [expr {29 * $Ru}] R_b [expr {28 * $Ru}] R_3 [expr {22 * $Ru}] \
        R_3b [expr {19 * $Ru}] R_z [expr {5 * $Ru}] Cc [expr {29.37 * 29.37 * 7 * [kit::camimc tt] * 1e12}]]
    set off {}
    dict for {k x} $want {
        if {abs([dict get $v $k] - $x) > 1e-9 * abs($x)} { lappend off $k [dict get $v $k] $x }
    }
    set off
} -result {}

test predict-2.2 {currents: I_Q from the ptat condition, I_3 = 3/4 I_L, tail and stage from A8} -body {
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    set v [predict::point $s $psol]
    set iq [expr {8.617333262e-5 * 300.15 * log(8) / [dict get $v R_1]}]
    set ib [expr {6.98 / (0.89 * 118.8) * [dict get $v I_L]}]
    list [expr {abs([dict get $v I_Q] / $iq - 1) < 1e-9}] \
        [expr {abs([dict get $v I_3] / [dict get $v I_L] - 0.75) < 1e-9}] \
        [expr {abs([dict get $v I_B] / $ib - 1) < 1e-9}] \
        [expr {abs([dict get $v I_T] / $ib - 82.52 / 20.63) < 1e-9}] \
        [expr {abs([dict get $v I_2] / $ib - 147.52 / 20.63) < 1e-9}] \
        [expr {[dict get $v I_L] > [dict get $v I_Q]}]
} -result {1 1 1 1 1 1}

test predict-2.3 {a solution without the undrawn start-up sizes fails} -body {
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    predict_error predict::point $s {W_P1 1 W_P2 1 W_P3 1}
} -result {1 {predict: the solution has no L_P2}}

# Whole-number widths (31 um, 4 and 3 units) must not divide as integers
test predict-2.4 {I_3 / I_L is 3/4 with widths written as whole numbers} -body {
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    dict set s mos M1 {pfet 31 3.49 4 1}
    dict set s mos M3 {pfet 31 3.49 3 1}
    set v [predict::point $s $psol]
    format %.6f [expr {[dict get $v I_3] / [dict get $v I_L]}]
} -result 0.750000

# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

proc predict_rows {} {
    global ptable pparams parrays pcases psol
    set s [predict::read_sizes [file join $pcases sizes_good.tcl]]
    set v [predict::point $s $psol]
    set prob [gp::build $ptable $pparams area $v $parrays]
    return [list [predict::rows [dict create values $v prob $prob params $pparams] $s] $v $prob]
}
proc predict_value {rows name ct} {
    foreach r $rows {
        if {[lindex $r 0] eq $name && [lindex $r 1] eq $ct} { return [lindex $r 2] }
    }
    error "no row $name $ct"
}

test predict-3.1 {the thesis's offset gain by hand: (3/4)(22/3)(29/28)} -body {
    lassign [predict_rows] rows
    format %.6f [predict_value $rows gain_thesis tt:27]
} -result [format %.6f [expr {0.75 * 22 / 3.0 * 29 / 28.0}]]

test predict-3.2 {ugf_khz is w_u / 2 pi in kHz, w_u in rad/us, at each corner} -body {
    lassign [predict_rows] rows v prob
    set off {}
    foreach ct {tt:27 ff:0 ff:100 ss:0 ss:100} {
        set wu [posy::eval [dict get $prob exprs wu,$ct] $v]
        set want [expr {$wu / (2 * acos(-1)) * 1e3}]
        if {abs([predict_value $rows ugf_khz $ct] / $want - 1) > 1e-9} { lappend off $ct }
    }
    set off
} -result {}

test predict-3.3 {pm_deg is 90 deg less the budget's terms at ff, 0 C} -body {
    lassign [predict_rows] rows v prob
    set sum 0.0
    dict for {k p} [gp::x_pm ff:0] { set sum [expr {$sum + [posy::eval $p $v]}] }
    expr {abs([predict_value $rows pm_deg ff:0] - (90 - $sum * 180 / acos(-1))) < 1e-9}
} -result 1

test predict-3.4 {dvref at 0 and 100 C are differences from 27 C, in mV} -body {
    lassign [predict_rows] rows v prob
    set v27 [posy::eval [dict get $prob exprs vref,27] $v]
    set off {}
    foreach T {0 100} {
        set want [expr {([posy::eval [dict get $prob exprs vref,$T] $v] - $v27) * 1e3}]
        if {abs([predict_value $rows dvref_mv tt:$T] - $want) > 1e-9} { lappend off $T }
    }
    set off
} -result {}

test predict-3.5 {every figure the comparison reads is written once} -body {
    lassign [predict_rows] rows
    set keys [lmap r $rows { list [lindex $r 0] [lindex $r 1] }]
    list [llength $keys] [llength [lsort -unique $keys]]
} -result {31 31}

# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

test predict-4.1 {a missing fit table fails and writes nothing} -body {
    set out [file join $pdir missing.tsv]
    set rc [catch {exec tclsh [file join $kt_root sizing predict.tcl] -fits [file join $pdir none.tsv] \
        -sizes [file join $pcases sizes_good.tcl] -out $out 2>@1} msg]
    list $rc [string match "*no fit table at*" $msg] [file exists $out]
} -result {1 1 0}

test predict-4.2 {an unknown option fails} -body {
    set rc [catch {exec tclsh [file join $kt_root sizing predict.tcl] -fit x 2>@1} msg]
    list $rc [string match "*unknown option '-fit'*" $msg]
} -result {1 1}

