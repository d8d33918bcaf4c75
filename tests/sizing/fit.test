# Tests of sizing/fit.tcl: the least-squares monomial fit, the fit-table
# reader, lookup, eval and the worst-corner pick, the command line and its
# errors, fits from the committed sweep fixtures (tests/fixtures/sizing/,
# the raw sweeps at tt 27 C of the fit that `make size` runs, copied from
# build/sizing/fit/), one short real ngspice run, wide points written as
# fingers (deck text and two short runs) and flicker below the white
# floor left out of sfl (a made-up sweep).
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root sizing fit.tcl]
set fcases [file join $kt_root tests cases sizing]
set ffix [file join $kt_root tests fixtures sizing]
set fout [file join $kt_out sizing]
file delete -force $fout
file mkdir $fout

# q = c W^eW L^eL I^eI on a 5 x 5 x 5 log grid, W 1..100, L 0.5..20,
# I 0.25..16; with noise > 0 each value is multiplied by (1 + noise * g),
# g normal from Tcl's rand() after srand(seed) (Box-Muller).
proc fit_grid {c eW eL eI {noise 0} {seed 12345}} {
    expr {srand($seed)}
    set pts {}
    foreach W [fit::logspace 1 100 5] {
        foreach L [fit::logspace 0.5 20 5] {
            foreach I [fit::logspace 0.25 16 5] {
                set q [expr {$c * pow($W, $eW) * pow($L, $eL) * pow($I, $eI)}]
                if {$noise > 0} {
                    set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
                    set q [expr {$q * (1.0 + $noise * $g)}]
                }
                lappend pts [list $q $W $L $I]
            }
        }
    }
    return $pts
}
proc close_to {got want tol} {
    foreach g $got w $want {
        if {abs($g - $w) > $tol} { return "$got is not within $tol of $want" }
    }
    return ok
}
# Runs fit.tcl as a command; returns {exit-code output}.
proc fit_cmd {args} {
    global kt_root
    set rc [catch {exec [info nameofexecutable] [file join $kt_root sizing fit.tcl] {*}$args 2>@1} out]
    if {$rc} { set rc [lindex $::errorCode 2] }
    list $rc $out
}

# ---- fit::monomial ----------------------------------------------------------
test fit-1.1 {an exact made-up monomial is recovered to 1e-6} -body {
    lassign [fit::monomial [fit_grid 3.7 0.42 -0.81 0.55]] c eW eL eI rms mx
    list [close_to [list $c $eW $eL $eI] {3.7 0.42 -0.81 0.55} 1e-6] [expr {$mx < 1e-6}]
} -result {ok 1}
# 1 % noise on 125 points: the exponent's standard error is about
# 0.01 / (sqrt(125) * 1.6) = 6e-4 (1.6 = sd of ln W over the grid); the
# tolerance is 0.005 on the exponents and 1 % on c, rms 0.7 .. 1.3 %.
test fit-1.2 {with 1 % noise (fixed seed) exponents within 0.005, c within 1 %} -body {
    lassign [fit::monomial [fit_grid 3.7 0.42 -0.81 0.55 0.01]] c eW eL eI rms mx
    list [close_to [list $eW $eL $eI] {0.42 -0.81 0.55} 0.005] \
        [expr {abs($c / 3.7 - 1) < 0.01}] [expr {$rms > 0.7 && $rms < 1.3}]
} -result {ok 1 1}
test fit-1.3 {a variable that does not apply ("-") gets exponent 0} -body {
    set pts [lmap I {0.1 1 10} { list [expr {0.68 * pow($I, 0.04)}] - - $I }]
    lassign [fit::monomial $pts] c eW eL eI
    close_to [list $c $eW $eL $eI] {0.68 0 0 0.04} 1e-9
} -result ok
test fit-1.4 {free {W L} fits no I exponent even where the points vary in I} -body {
    lassign [fit::monomial [fit_grid 0.6 -0.01 -0.05 0] {W L}] c eW eL eI
    close_to [list $c $eW $eL $eI] {0.6 -0.01 -0.05 0} 1e-9
} -result ok
test fit-2.1 {just enough points: 4 for 3 free exponents fit} -body {
    set pts [lmap p {{1 1 1} {2 1 1} {1 2 1} {1 1 2}} {
        lassign $p W L I
        list [expr {2.0 * $W * $W / $L * sqrt($I)}] $W $L $I
    }]
    lassign [fit::monomial $pts] c eW eL eI
    close_to [list $c $eW $eL $eI] {2 2 -1 0.5} 1e-9
} -result ok
test fit-2.2 {one point short: 3 points for 3 free exponents error} -body {
    fit::monomial {{1 1 1 1} {2 2 1 1} {3 1 2 1}} {W L I}
} -returnCodes error -match glob -result {*too few points: 3 for 3*}
test fit-2.3 {a zero value errors} -body {
    fit::monomial [lreplace [fit_grid 1 1 1 1] 7 7 {0 1 1 1}]
} -returnCodes error -match glob -result {*non-positive value 0*}
test fit-2.4 {a negative value errors} -body {
    fit::monomial [lreplace [fit_grid 1 1 1 1] 7 7 {-1e-3 1 1 1}]
} -returnCodes error -match glob -result {*non-positive value -1e-3*}
test fit-2.5 {a grid on which W and L move together does not fix both} -body {
    fit::monomial {{1 1 1 1} {2 2 2 1} {3 4 4 1} {4 8 8 1}} {W L}
} -returnCodes error -match glob -result {*degenerate*}
test fit-2.6 {a non-numeric value errors} -body {
    fit::monomial {{abc 1 1 1} {2 2 1 1}}
} -returnCodes error -match glob -result {*'abc' is not a number*}

# ---- fit tables ---------------------------------------------------------------
test fit-3.1 {a table is read into dicts keyed by the header} -body {
    set t [fit::read_table [file join $fcases table_good.tsv]]
    list [llength $t] [dict get [lindex $t 0] quantity] [dict get [lindex $t 0] c] \
        [dict get [lindex $t 3] Wmin]
} -result {5 gm 10 -}
test fit-3.2 {a row one column short errors} -body {
    fit::read_table [file join $fcases table_cols.tsv]
} -returnCodes error -match glob -result {*line 4: 17 columns, need 18}
test fit-3.3 {a non-numeric c errors} -body {
    fit::read_table [file join $fcases table_c.tsv]
} -returnCodes error -match glob -result {*line 3, row nfet_01v8 gm at tt 27 C: c 'ten' is not a number}
test fit-3.4 {a non-numeric exponent errors} -body {
    fit::read_table [file join $fcases table_exp.tsv]
} -returnCodes error -match glob -result {*line 3, row nfet_01v8 gm at tt 27 C: eL '-0.5x' is not a number}
test fit-3.5 {an unknown quantity errors} -body {
    fit::read_table [file join $fcases table_quantity.tsv]
} -returnCodes error -match glob -result {*unknown quantity 'gdss'}
test fit-3.6 {a table without its header line errors} -body {
    fit::read_table [file join $fcases table_noheader.tsv]
} -returnCodes error -match glob -result {*header is not*}
test fit-3.7 {a missing table errors} -body {
    fit::read_table [file join $fcases no_such_table.tsv]
} -returnCodes error -match glob -result {*does not exist}
test fit-3.8 {lookup takes the transistor's row, falls back to all, errors if absent} -body {
    set t [fit::read_table [file join $fcases table_good.tsv]]
    list [dict get [fit::lookup $t M1 nfet_01v8 tt 27 gm] c] \
        [dict get [fit::lookup $t M1 nfet_01v8 tt 27.0 gds] scope] \
        [dict get [fit::lookup $t all nfet_01v8 tt 27 gm] c] \
        [catch {fit::lookup $t M1 nfet_01v8 tt 27 vth} msg] $msg
} -result {12 all 10 1 {no fit for nfet_01v8 vth at tt 27 C in scope 'M1' or 'all'}}
test fit-3.9 {eval: 10 * 4^0.5 * 0.25^-0.5 * 9^0.5 = 120; exponent 0 ignores its variable} -body {
    set t [fit::read_table [file join $fcases table_good.tsv]]
    list [format %.9g [fit::eval [fit::lookup $t all nfet_01v8 tt 27 gm] 4 0.25 9]] \
        [fit::eval [fit::lookup $t all nfet_01v8 tt 27 avt] - - -] \
        [catch {fit::eval [fit::lookup $t all nfet_01v8 tt 27 gm] 0 1 1}]
} -result {120 0.004 1}

# ---- worst corner -------------------------------------------------------------
# tests/cases/sizing/table_corners.tsv: |VGS| 1.05 (sf 0), 1.02 (ss 0),
# 0.80 (fs 100), 0.84 (ss 100); each pair in both orders.
set ctab [fit::read_table [file join $fcases table_corners.tsv]]
test fit-3.10 {worst max: sf 0 C over ss 0 C, in both orders} -body {
    list [fit::worst $ctab all pfet_01v8 vgs {{sf 0} {ss 0}} 10 1 1 max] \
        [fit::worst $ctab all pfet_01v8 vgs {{ss 0} {sf 0}} 10 1 1 max]
} -result {{sf 0 1.05} {sf 0 1.05}}
test fit-3.11 {worst min: fs 100 C under ss 100 C, in both orders} -body {
    list [fit::worst $ctab all pfet_01v8 vgs {{fs 100} {ss 100}} 10 1 1 min] \
        [fit::worst $ctab all pfet_01v8 vgs {{ss 100} {fs 100}} 10 1 1 min]
} -result {{fs 100 0.80} {fs 100 0.80}}
test fit-3.12 {worst over a corner the table lacks fails, naming the row} -body {
    fit::worst $ctab all pfet_01v8 vgs {{sf 0} {ff 100}} 10 1 1 max
} -returnCodes error -result {no fit for pfet_01v8 vgs at ff 100 C in scope 'all' or 'all'}
test fit-3.13 {worst with an unknown sense or no corner fails} -body {
    list [catch {fit::worst $ctab all pfet_01v8 vgs {{sf 0}} 10 1 1 largest}] \
        [catch {fit::worst $ctab all pfet_01v8 vgs {} 10 1 1 max}]
} -result {1 1}

# ---- sweeps, ngspice output --------------------------------------------------
test fit-4.1 {a garbled sweep line errors with its line number} -body {
    fit::read_sweep [file join $fcases sweep_garbled nfet_01v8_tt_27.tsv] nfet_01v8
} -returnCodes error -match glob -result {*line 5: garbled line (gds = 'x1.5e-7')}
test fit-4.2 {a sweep line one column short errors} -body {
    fit::read_sweep [file join $fcases sweep_short nfet_01v8_tt_27.tsv] nfet_01v8
} -returnCodes error -match glob -result {*line 3: garbled line (12 columns, need 13)}
test fit-4.3 {a missing sweep file errors} -body {
    fit::read_sweep [file join $fcases no_such_sweep.tsv] nfet_01v8
} -returnCodes error -match glob -result {*does not exist}
test fit-4.4 {ngspice output with one value missing for a point errors} -body {
    set f [open [file join $fcases ngspice_missing.txt] r]
    set text [read $f]
    close $f
    fit::parse_run nfet_01v8 {{1 1 1} {1 1 4}} $text "case"
} -returnCodes error -match glob -result {*has 7 values, need 8}
test fit-4.5 {ngspice output without the closing DONE errors} -body {
    fit::parse_run pnp_05v5 {1} "VEB 1 0.68 0.0019 0.00175\n" "case"
} -returnCodes error -match glob -result {*did not finish*}
test fit-4.6 {the same output with DONE and all three values parses} -body {
    set r [fit::parse_run pnp_05v5 {1} "\"VEB 1 0.68 0.0019 0.00175\"\nDONE\n" "case"]
    list [dict get [lindex $r 0] veb] [dict get [lindex $r 0] dveb] [dict get [lindex $r 0] dveb_ptat]
} -result {0.68 0.0019 0.00175}
test fit-4.8 {a PNP line with two values (no bias-law slope) errors} -body {
    fit::parse_run pnp_05v5 {1} "\"VEB 1 0.68 0.0019\"\nDONE\n" "case"
} -returnCodes error -match glob -result {*has 2 values, need 3}
test fit-4.7 {a run whose ngspice exits non-zero (no deck) fails} -body {
    set d [file join $fout nodeck]
    file mkdir $d
    fit::run_all [list [list nodeck $d]] 1
} -returnCodes error -match glob -result {*nodeck exited non-zero*}

# ---- command line ---------------------------------------------------------
test fit-5.1 {ranges: inverted, empty, zero and negative are refused} -body {
    lmap r {{100 1} {1 1} {0 10} {-0.5 20} {1}} {
        catch {fit::check_range W $r}
    }
} -result {1 1 1 1 1}
test fit-5.2 {a range just above empty is accepted} -body {
    fit::check_range W {1 1.0001}
} -result {1.0 1.0001}
test fit-5.3 {-L one grid step inverted (2.187 .. 1.046) stops the command, exit 1, no table} -body {
    set out [file join $fout inv.tsv]
    lassign [fit_cmd -out $out -sweeps $ffix -corners tt:27 -devices nfet_01v8 -L {2.187 1.046}] rc msg
    list $rc [string match {*range -L is inverted*} $msg] [file exists $out]
} -result {1 1 0}
test fit-5.4 {-I non-positive stops the command} -body {
    lassign [fit_cmd -out [file join $fout neg.tsv] -sweeps $ffix -I {0 16}] rc msg
    list $rc [string match {*range -I must be positive*} $msg]
} -result {1 1}
test fit-5.5 {an unknown device, corner or option errors} -body {
    list [catch {fit::parse_args {-out x -devices nokit_fet}} m1] [string match *unknown\ device* $m1] \
        [catch {fit::parse_args {-out x -corners xx:27}} m2] [string match *unknown\ corner* $m2] \
        [catch {fit::parse_args {-out x -Wmax 3}} m3] [string match *unknown\ option* $m3] \
        [catch {fit::parse_args {-jobs 2}} m4] [string match *-out* $m4]
} -result {1 1 1 1 1 1 1 1}
test fit-5.6 {a transistor scope needs one MOS type} -body {
    catch {fit::parse_args {-out x -scope M1 -devices {nfet_01v8 pnp_05v5}}} msg
    set msg
} -match glob -result {*must name one MOS type*}
test fit-5.7 {a missing sweep file stops the command, exit 1, no table} -body {
    set out [file join $fout missing.tsv]
    lassign [fit_cmd -out $out -sweeps $ffix -corners {tt:27 ss:0}] rc msg
    list $rc [string match {*nfet_01v8_ss_0.tsv' does not exist*} $msg] [file exists $out]
} -result {1 1 0}
test fit-5.8 {a garbled sweep stops the command, exit 1, no table} -body {
    set out [file join $fout garbled.tsv]
    lassign [fit_cmd -out $out -sweeps [file join $fcases sweep_garbled] -corners tt:27 -devices nfet_01v8] rc msg
    list $rc [string match {*garbled line*} $msg] [file exists $out]
} -result {1 1 0}
test fit-5.9 {a refit range holding one grid point of W is too few points} -body {
    fit::main [list -out [file join $fout one.tsv] -sweeps $ffix -corners tt:27 -devices nfet_01v8 \
        -scope M1 -W {30 50} -L {0.4 1.1} -I {0.2 0.6}]
} -returnCodes error -match glob -result {*gm: fit::monomial: the points do not fix*}

# ---- fits from the committed fixtures (tt 27 C) -----------------------------
set fixtab [file join $fout fix.tsv]
test fit-6.1 {the fixtures give a table: 28 rows, header comment first} -body {
    set n [fit::main [list -out $fixtab -sweeps $ffix -corners tt:27]]
    set f [open $fixtab r]
    set first [gets $f]
    close $f
    list $n [string match {# written by sizing/fit.tcl on 20*UTC with ngspice-*: tclsh sizing/fit.tcl -out *} $first] \
        [llength [fit::read_table $fixtab]]
} -result {28 1 28}
# Hand: in weak inversion gm/ID = 1/(n Vt); Vt = 25.9 mV at 27 C, n = 1.3
# .. 1.5 gives 26 .. 30 1/V. At W = 50, L = 1, I = 0.5 uA the inversion
# coefficient I / (2 n uCox Vt^2 W/L), uCox about 270 uA/V^2, is about 0.02:
# weak inversion. The global fit must lie within a factor 1.6 of 27
# (17 .. 43: a factor 2 is caught); a refit around the point (W 39.8 ..
# 100, L 0.5 .. 1.05, I 0.25 .. 0.57) within 15 % of 27 (23 .. 31).
test fit-6.2 {nfet gm_id at W=50 L=1 I=0.5: within 1.6x of 1/(n Vt) = 27 1/V (global fit)} -body {
    set t [fit::read_table $fixtab]
    set v [fit::eval [fit::lookup $t all nfet_01v8 tt 27 gm_id] 50 1 0.5]
    expr {$v > 27 / 1.6 && $v < 27 * 1.6}
} -result 1
test fit-6.3 {nfet gm_id at W=50 L=1 I=0.5 from a refit around it: within 15 % of 27 1/V} -body {
    set out [file join $fout m1.tsv]
    fit::main [list -out $out -sweeps $ffix -corners tt:27 -devices nfet_01v8 -scope M1 \
        -W {30 120} -L {0.4 1.1} -I {0.2 0.6}]
    set t [fit::read_table $out]
    set r [fit::lookup $t M1 nfet_01v8 tt 27 gm_id]
    set v [fit::eval $r 50 1 0.5]
    list [dict get $r scope] [dict get $r points] [expr {$v > 23 && $v < 31}]
} -result {M1 8 1}
# Hand: VEB = Vt ln(I/IS); for one W3p40L3p40 unit at 1 uA a silicon PNP
# gives 0.6 .. 0.75 V. dVEB/dT = (VEB - VG0 - (4 - n) Vt) / T with VG0 =
# 1.17 V, 4 - n = 3: (0.68 - 1.17 - 0.078) / 300 K = -1.9 mV/K, so
# dveb_dt = 1.5 .. 2.2 mV/K.
test fit-6.4 {pnp at 1 uA: veb 0.6 .. 0.75 V, dveb_dt 1.5 .. 2.2 mV/K} -body {
    set t [fit::read_table $fixtab]
    set veb [fit::eval [fit::lookup $t all pnp_05v5 tt 27 veb] - - 1]
    set d [fit::eval [fit::lookup $t all pnp_05v5 tt 27 dveb_dt] - - 1]
    list [expr {$veb > 0.6 && $veb < 0.75}] [expr {$d > 1.5e-3 && $d < 2.2e-3}]
} -result {1 1}
# Hand: the kit's xhigh_po body is 2000 ohm/sq at the nominal corner; the
# heads and the narrow-width terms add, so 1.8 .. 2.6 kohm/sq at W = 1.41.
test fit-6.5 {xhigh_po rsh at W=1.41 L=10: 1.8 .. 2.6 kohm/sq} -body {
    set t [fit::read_table $fixtab]
    set v [fit::eval [fit::lookup $t all xhigh_po tt 27 rsh] 1.41 10 -]
    expr {$v > 1800 && $v < 2600}
} -result 1
test fit-6.6 {Pelgrom rows: pfet avt is the kit's 5.856 mV*um, xhigh_po ar 0.0464} -body {
    set t [fit::read_table $fixtab]
    list [dict get [fit::lookup $t all pfet_01v8 tt 27 avt] c] \
        [dict get [fit::lookup $t all xhigh_po tt 27 ar] c] \
        [dict get [fit::lookup $t all nfet_01v8 tt 27 abeta] c]
} -result {0.005856 0.0464 0}

# Hand: the thermal noise of a resistor over its resistance is 4kT,
# 4 x 1.380649e-23 x 300.15 x 1e3 = 1.6576e-17 V^2/Hz per kOhm at 27 C; the
# kit's own body (noiseless in ngspice) would give a tenth of it or less.
test fit-6.7 {xhigh_po sres at W=1.41 L=20 (corrected body): within 1 % of 4kT per kOhm} -body {
    set t [fit::read_table $fixtab]
    set v [fit::eval [fit::lookup $t all xhigh_po tt 27 sres] 1.41 20 -]
    expr {abs($v / 1.6576e-17 - 1) < 0.01}
} -result 1
# Hand: the bias law's slope is shallower by k/q + Vt |tc1'| = 86.2 +
# 25.87 mV x 2.471e-3 = 150 uV/K (design review S1); a swapped sense
# gives -150.
test fit-6.8 {pnp at 1 uA: dveb_dt - dveb_dt_ptat within 20 % of 150 uV/K} -body {
    set t [fit::read_table $fixtab]
    set d [expr {[fit::eval [fit::lookup $t all pnp_05v5 tt 27 dveb_dt] - - 1]
        - [fit::eval [fit::lookup $t all pnp_05v5 tt 27 dveb_dt_ptat] - - 1]}]
    expr {$d > 150e-6 * 0.8 && $d < 150e-6 * 1.2}
} -result 1

# ---- one short real run ------------------------------------------------------
test fit-7.1 {a real 2 x 2 x 2 nfet sweep at tt 27 C runs and fits} -body {
    set out [file join $fout real.tsv]
    set work [file join $fout real_work]
    lassign [fit_cmd -out $out -devices nfet_01v8 -corners tt:27 -points 2 \
        -W {1 10} -L {1 4} -I {1 4} -jobs 1 -work $work] rc msg
    set t [fit::read_table $out]
    set r [fit::lookup $t all nfet_01v8 tt 27 gm]
    list $rc [dict get $r points] [file exists [file join $work nfet_01v8_tt_27.tsv]] \
        [file exists [file join $work nfet_01v8_tt_27 .spiceinit]]
} -result {0 8 1 1}

# ---- wide MOS points: fingers of at most fit::finger_max --------------------
# Deck lines of the three instances of point k (replica, measured, low-drain)
proc fit_instances {deck k} {
    regexp -all -inline -line "^X\[rml\]$k .*\$" $deck
}
# Hand: nf = ceil(W / 100): 150 um is 2 fingers, 1068 um is 11 (10.68
# rounded up), 100 um is one finger and gets no nf. The grid's W are
# written as fit::logspace writes them, integers where %.4g gives one.
test fit-8.1 {deck: 150 um is written nf=2 and 1068 um nf=11 on all three instances, 100 um without nf} -body {
    set deck [fit::deck_mos pfet_01v8 "* head\n" 27 {{150 1 2} {100 1 2} {1068 1 2}}]
    list [fit_instances $deck 1] [fit_instances $deck 2] [fit_instances $deck 3] \
        [regexp -all {nf=} $deck]
} -result [list \
    [list "Xr1 x1 x1 0 0 sky130_fd_pr__pfet_01v8 W=150 nf=2 L=1" \
        "Xm1 d1 g1 0 0 sky130_fd_pr__pfet_01v8 W=150 nf=2 L=1" \
        "Xl1 l1 g1 0 0 sky130_fd_pr__pfet_01v8 W=150 nf=2 L=1"] \
    [list "Xr2 x2 x2 0 0 sky130_fd_pr__pfet_01v8 W=100 L=1" \
        "Xm2 d2 g2 0 0 sky130_fd_pr__pfet_01v8 W=100 L=1" \
        "Xl2 l2 g2 0 0 sky130_fd_pr__pfet_01v8 W=100 L=1"] \
    [list "Xr3 x3 x3 0 0 sky130_fd_pr__pfet_01v8 W=1068 nf=11 L=1" \
        "Xm3 d3 g3 0 0 sky130_fd_pr__pfet_01v8 W=1068 nf=11 L=1" \
        "Xl3 l3 g3 0 0 sky130_fd_pr__pfet_01v8 W=1068 nf=11 L=1"] \
    6]

# Short real runs at tt 27 C, 2 x 2 x 2 points, one job, a work folder each;
# each run once, its error again on every call.
set fit_wide_runs {
    p200  {-devices pfet_01v8 -W {100 200} -L {1 2} -I {20 40}}
    n1100 {-devices nfet_01v8 -W {100 1100} -L {1 2} -I {4 44}}
}
proc fit_wide {name} {
    global fout fit_wide_runs fit_wide_done
    if {![info exists fit_wide_done($name)]} {
        set work [file join $fout wide_$name]
        set t0 [clock milliseconds]
        lassign [fit_cmd -out [file join $fout wide_$name.tsv] -corners tt:27 -points 2 -jobs 1 \
            -work $work {*}[dict get $fit_wide_runs $name]] rc msg
        set fit_wide_done($name) [list $rc $msg $work [expr {[clock milliseconds] - $t0}]]
    }
    lassign $fit_wide_done($name) rc msg work
    if {$rc} { error "fit run $name failed: $msg" }
    return $work
}
# gm (S) of the sweep row W L I of a run's sweep file
proc fit_wide_gm {name device W L I} {
    set path [file join [fit_wide $name] [fit::sweep_name $device tt 27]]
    foreach r [lindex [fit::read_sweep $path $device] 1] {
        if {[dict get $r W] == $W && [dict get $r L] == $L && [dict get $r I] == $I} {
            return [dict get $r gm]
        }
    }
    error "no row W=$W L=$L I=$I in $path"
}
# Hand: two fingers of 100 um are two 100 um devices in parallel; at twice
# the current each carries I, so gm(200, 1, 40 uA) = 2 gm(100, 1, 20 uA).
# A width counted twice (nf fingers of W each) would give two 200 um
# devices at 20 uA, 2 gm(200, 1, 20 uA): the run's own rows put that 6.9 %
# off (moderate inversion, gm/ID grows as the device widens), so the
# second figure must be over 4 %, twice the 2 % allowed.
test fit-8.2 {pfet 200 um as 2 fingers: gm at 40 uA within 2 % of twice the 100 um gm at 20 uA} -body {
    set g200 [fit_wide_gm p200 pfet_01v8 200 1 40]
    set g100 [fit_wide_gm p200 pfet_01v8 100 1 20]
    set wrong [fit_wide_gm p200 pfet_01v8 200 1 20]
    set deck [file join [fit_wide p200] pfet_01v8_tt_27 deck.sp]
    set f [open $deck r]
    set text [read $f]
    close $f
    list [expr {abs($g200 / (2 * $g100) - 1) < 0.02}] [expr {abs($wrong / $g100 - 1) > 0.04}] \
        [regexp -all {W=200 nf=2 L=1\M} $text]
} -result {1 1 6}
# Hand: 1100 um is 11 fingers of 100 um, so gm(1100, 1, 44 uA) = 11
# gm(100, 1, 4 uA). One finger of 1100 um lies past the kit's widest bin
# (7 .. 1010 um in continuous/models_fet.spice) and ngspice stops with
# "could not find a valid modelname": a missing nf fails the run.
test fit-8.3 {nfet 1100 um as 11 fingers: the run ends and gm at 44 uA is within 2 % of 11 x the 100 um gm at 4 uA} -body {
    set g1100 [fit_wide_gm n1100 nfet_01v8 1100 1 44]
    set g100 [fit_wide_gm n1100 nfet_01v8 100 1 4]
    expr {abs($g1100 / (11 * $g100) - 1) < 0.02}
} -result 1

# ---- unresolved flicker -------------------------------------------------------
# tests/cases/sizing/sweep_flicker: 8 made-up pfet points, sfl = 2e-11 /
# (W L) V^2/Hz exactly but at two points whose flicker is not resolved:
#   W=1 L=1 I=1    sid_1k = sid_white = 2.2e-25: flicker 0
#   W=10 L=4 I=4   sid_1k = 6.9605e-25 = 6.95702e-25 x 1.0005: flicker
#                  3.48e-28, 0.0005 of the floor (limit 0.001)
# Kept, the first would stop the fit (non-positive value); the second
# would put sfl 2000 times low there, far off the exact monomial.
set fflick [file join $fcases sweep_flicker]
set fflick_opts {W {1 10} L {1 4} I {1 4}}
proc fit_flicker_rows {} {
    global fflick
    lindex [fit::read_sweep [file join $fflick pfet_01v8_tt_27.tsv] pfet_01v8] 1
}
test fit-9.1 {two unresolved points: sfl fitted on the other 6, 2e-11 W^-1 L^-1 I^0, note counts 2 of 8} -body {
    lassign [fit::fit_device all pfet_01v8 tt 27 [fit_flicker_rows] $fflick_opts] rows notes
    set names [lmap x $rows { dict get $x quantity }]
    set r [lindex $rows [lsearch -exact $names sfl]]
    set sth [lindex $rows [lsearch -exact $names sth]]
    list [dict get $r points] [dict get $sth points] \
        [close_to [list [expr {[dict get $r c] / 2e-11}] [dict get $r eW] [dict get $r eL] [dict get $r eI]] \
            {1 -1 -1 0} 1e-4] \
        [llength $notes] [string match {pfet_01v8 tt 27 C: 2 of 8 points have flicker noise at 1 kHz below*left out of sfl} \
            [lindex $notes 0]]
} -result {6 8 ok 1 1}
test fit-9.2 {the table from the case sweep has the note line and sfl on 6 points} -body {
    set out [file join $fout flicker.tsv]
    fit::main [list -out $out -sweeps $fflick -corners tt:27 -devices pfet_01v8 -W {1 10} -L {1 4} -I {1 4}]
    set f [open $out r]
    set text [read $f]
    close $f
    list [llength [regexp -all -inline -line {^# note: pfet_01v8 tt 27 C: 2 of 8 points have flicker noise .*sfl$} $text]] \
        [dict get [fit::lookup [fit::read_table $out] all pfet_01v8 tt 27 sfl] points]
} -result {1 6}
test fit-9.3 {every point unresolved: the fit fails naming pfet_01v8, tt and sfl} -body {
    set rows [lmap r [fit_flicker_rows] { dict set r sid_1k [dict get $r sid_white] }]
    fit::fit_device all pfet_01v8 tt 27 $rows $fflick_opts
} -returnCodes error -match glob -result {pfet_01v8 tt 27*: *sfl*}
