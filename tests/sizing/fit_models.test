# ============================================================================
#  fit_models.test -- fitted device quantities against hand figures
# ============================================================================
#
# The quantities of sizing/fit.tcl (cgg, sfl + sth, the thermal term,
# dveb_dt_ptat, gds_lo) held against a hand figure from the kit's cards
# or against a second ngspice run written here. Two short fit runs at
# tt 27 C, one thread and one run folder each, serve every case:
#   cgg    nfet, pfet  W 9 .. 11, L 9 .. 11, I 12 .. 16 uA
#   point  nfet, pfet  W 10 .. 11, L 1 .. 1.1, I 1 .. 2 uA; pnp I 1 .. 2 uA
# The point run's grid holds W = 10, L = 1, I = 2 as a corner, so its
# sweep file has that row and the fit there is local to it.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root sizing fit.tcl]
set models_out [file join $kt_out sizing_models]
file delete -force $models_out
file mkdir $models_out

# ---------------------------------------------------------------------------
#  Constants
# ---------------------------------------------------------------------------

set models_boltzmann   1.380649e-23     ;# J/K
set models_charge      1.602176634e-19  ;# C
set models_kelvin      300.15           ;# K, 27 C
set models_eps_vacuum  8.854e-12        ;# F/m
set models_eps_oxide   3.9

# ---------------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------------

# Fit runs: name -> fit.tcl options
set models_runs {
    cgg   {-devices {nfet_01v8 pfet_01v8} -W {9 11} -L {9 11} -I {12 16}}
    point {-devices {nfet_01v8 pfet_01v8 pnp_05v5} -W {10 11} -L {1 1.1} -I {1 2}}
}

# Runs fit.tcl once a run name, as a command; returns the table's path.
# A run that fails fails every case that reads it, with its output.
proc models_run {name} {
    global kt_root models_out models_runs models_done
    set out [file join $models_out $name.tsv]
    if {![info exists models_done($name)]} {
        set rc [catch {exec [info nameofexecutable] [file join $kt_root sizing fit.tcl] \
            -out $out -work [file join $models_out ${name}_work] -corners tt:27 -points 2 -jobs 1 \
            {*}[dict get $models_runs $name] 2>@1} msg]
        set models_done($name) [list $rc $msg]
    }
    lassign $models_done($name) rc msg
    if {$rc} { error "fit run $name failed: $msg" }
    return $out
}
proc models_table {name} {
    fit::read_table [models_run $name]
}
# Fitted value of quantity q at one point of run name, tt 27 C.
proc models_value {name device q W L I} {
    fit::eval [fit::lookup [models_table $name] all $device tt 27 $q] $W $L $I
}
# The sweep row of run name at W, L, I.
proc models_row {name device W L I} {
    global models_out
    models_run $name
    set path [file join $models_out ${name}_work [fit::sweep_name $device tt 27]]
    lassign [fit::read_sweep $path $device] meta rows
    foreach r $rows {
        if {[dict get $r W] == $W && [dict get $r L] == $L && [dict get $r I] == $I} { return $r }
    }
    error "no row W=$W L=$L I=$I in $path"
}
# ok when got is within tol (fraction) of want, else a message with both
proc models_near {got want tol} {
    if {abs($got / $want - 1.0) <= $tol} { return ok }
    return [format "%.5g is %+.1f %% from %.5g (limit %g %%)" $got \
        [expr {100.0 * ($got / $want - 1.0)}] $want [expr {100.0 * $tol}]]
}
# ok when lo <= got <= hi, else a message
proc models_between {got lo hi} {
    if {$got >= $lo && $got <= $hi} { return ok }
    return [format "%.5g is outside %g .. %g" $got $lo $hi]
}

# ---------------------------------------------------------------------------
#  1. cgg of a long device
# ---------------------------------------------------------------------------
#
# Hand: (2/3) Cox W L + (cgso + cgdo) W, Cox = 3.9 eps0 / toxe, at
# W = L = 10 um. Cards from $PDK_ROOT/sky130A/libs.tech/combined/
# continuous/models_fet.spice, the bin that holds W = L = 9 .. 11 um
# (lmin 8e-6, lmax 2.02e-5, wmin 7e-6, wmax 1.01e-3):
#   nshort_model.1  toxe 4.148e-9 m, cgso = cgdo = 2.449068e-10 F/m
#   pshort_model.1  toxe 4.23e-9 m,  cgso = cgdo = 5.248925e-11 F/m
# both divided by sw_func_tox_lv_ratio = sw_tox_lv / sw_tox_lv_nom, which
# is 1 at tt (continuous/models_global.spice; sw_tox_lv_corner = 4.148e-9
# in continuous/parameters_fet_tt.spice). dlc (9.9 nm nfet, -3 nm pfet)
# moves L by 0.2 % at most and is left out.
#   nfet  Cox = 3.453e-11 / 4.148e-9 = 8.3246 fF/um^2
#         (2/3)(8.3246)(100) = 554.98 fF, + 2 (0.2449)(10) = 4.90 fF: 559.9 fF
#   pfet  Cox = 3.453e-11 / 4.23e-9 = 8.1633 fF/um^2
#         (2/3)(8.1633)(100) = 544.22 fF, + 2 (0.05249)(10) = 1.05 fF: 545.3 fF
# Strong inversion at 16 uA: IC = I / (2 n u0 Cox Vt^2 W/L), Vt^2 =
# 6.690e-4 V^2, n taken at 1.5 for the least IC; u0 (0.0318614 nfet,
# 0.0104766 pfet m^2/Vs, the same bins) is the low-field mobility, and
# the effective one only raises IC.
#   nfet  u0 Cox = 265 uA/V^2, 2 (1.5)(265)(6.690e-4) = 0.532 uA: IC = 30
#   pfet  u0 Cox = 85.5 uA/V^2, 2 (1.5)(85.5)(6.690e-4) = 0.172 uA: IC = 93
# The limit is 25 %: a value doubled (+100 %) or halved (-50 %) misses it,
# which case 1.3 shows on the fitted values themselves.
proc models_cgg_figure {toxe cov} {
    global models_eps_vacuum models_eps_oxide
    set cox [expr {$models_eps_oxide * $models_eps_vacuum / $toxe}]
    set W 10e-6
    set L 10e-6
    expr {(2.0 / 3.0 * $cox * $W * $L + 2.0 * $cov * $W) * 1e15}
}
set models_cgg_hand [dict create \
    nfet_01v8 [models_cgg_figure 4.148e-9 2.449068e-10] \
    pfet_01v8 [models_cgg_figure 4.23e-9 5.248925e-11]]

test fit_models-1.1 {nfet cgg at W=10 L=10 I=16: within 25 % of (2/3) Cox W L + overlaps, 559.9 fF} -body {
    models_near [models_value cgg nfet_01v8 cgg 10 10 16] [dict get $models_cgg_hand nfet_01v8] 0.25
} -result ok
test fit_models-1.2 {pfet cgg at W=10 L=10 I=16: within 25 % of (2/3) Cox W L + overlaps, 545.3 fF} -body {
    models_near [models_value cgg pfet_01v8 cgg 10 10 16] [dict get $models_cgg_hand pfet_01v8] 0.25
} -result ok
test fit_models-1.3 {the fitted cgg doubled or halved misses the 25 % limit} -body {
    set out {}
    foreach d {nfet_01v8 pfet_01v8} {
        set v [models_value cgg $d cgg 10 10 16]
        foreach k {2.0 0.5} {
            lappend out [expr {[models_near [expr {$k * $v}] [dict get $models_cgg_hand $d] 0.25] ne "ok"}]
        }
    }
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
#  2. Input-referred noise at 1 kHz against a second ngspice run
# ---------------------------------------------------------------------------
#
# The second run drives the device's gate from a voltage source at the
# sweep's VGS with an ac source Vin in series, and loads its drain with
# a noiseless 100 kOhm to a supply of VGS + 2 uA * 100 kOhm, so that VDS
# is VGS as in fit.tcl's bench. inoise_spectrum of v(drain) over Vin at
# 1 kHz, squared, is the input-referred PSD; the load cancels between the
# output noise and the gain. The pfet is the same with every voltage
# negative, source and body at 0 as in fit.tcl. The fit (sfl + sth) is
# the point run's, at W = 10, L = 1, I = 2 (its grid corner).

set models_load  100e3  ;# ohm
set models_bias  2e-6   ;# A

# Writes and runs the deck once; returns a dict device -> {psd vds id freq}.
proc models_noise {} {
    global models_out models_noise_result models_load models_bias
    if {[info exists models_noise_result]} { return $models_noise_result }
    set body [kit::write_xhigh_po [file join $models_out kc_res_xhigh_po.spice]]
    set dir [file join $models_out noise_run]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f

    # deck: one circuit a device, one noise analysis each
    set deck "* fit_models.test: input-referred noise at 1 kHz\n[kit::head tt -body $body]"
    append deck ".temp 27\n.option noinit\n"
    set control ".control\nop\n"
    foreach d {nfet_01v8 pfet_01v8} s {n p} sign {1 -1} {
        set vgs [dict get [models_row point $d 10 1 2] vgs]
        set vdd [expr {$sign * ($vgs + $models_bias * $models_load)}]
        append deck "Vb$s b$s 0 dc [expr {$sign * $vgs}]\n"
        append deck "Vin$s g$s b$s dc 0 ac 1\n"
        append deck "X$s d$s g$s 0 0 sky130_fd_pr__$d W=10 L=1\n"
        append deck "Rl$s s$s d$s $models_load noisy=0\n"
        append deck "Vs$s s$s 0 dc $vdd\n"
        append control "let id$s = @m.x$s.msky130_fd_pr__$d\[id\]\n"
        append control "echo \"BIAS $s \$&v(d$s) \$&id$s\"\n"
    }
    foreach s {n p} {
        append control "noise v(d$s) Vin$s dec 1 1e3 1e4\nsetplot previous\n"
        append control "let f$s = frequency\[0\]\nlet sn$s = inoise_spectrum\[0\]\n"
        append control "echo \"NOISE $s \$&f$s \$&sn$s\"\n"
    }
    append deck $control "echo \"DONE\"\n.endc\n.end\n"
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f

    # run in its folder
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $old
    set f [open [file join $dir ngspice.log] w]
    puts -nonewline $f $text
    close $f
    if {$rc || ![regexp -line {^"?DONE"?\s*$} $text]} { error "noise run failed, see $dir/ngspice.log" }

    set out [dict create]
    foreach d {nfet_01v8 pfet_01v8} s {n p} {
        if {![regexp -line "^\"?BIAS $s (\\S+) (\[^\\s\"\]+)" $text -> vd id]
            || ![regexp -line "^\"?NOISE $s (\\S+) (\\S+?)\"?\\s*$" $text -> fq sn]} {
            error "noise run: no values for $d, see $dir/ngspice.log"
        }
        dict set out $d [list [expr {$sn * $sn}] [expr {abs($vd)}] [expr {abs($id)}] $fq]
    }
    set models_noise_result $out
    return $out
}
# Fit against the second run; bias checked first (VDS within 10 mV of
# VGS, ID within 1 % of 2 uA, the spectrum's first point at 1 kHz).
proc models_noise_case {d} {
    global models_bias
    lassign [dict get [models_noise] $d] psd vds id fq
    set vgs [dict get [models_row point $d 10 1 2] vgs]
    if {abs($vds - $vgs) > 0.01 || abs($id / $models_bias - 1) > 0.01 || abs($fq - 1e3) > 1e-6} {
        return "second run off its bias: VDS $vds (VGS $vgs), ID $id, f $fq"
    }
    set fit [expr {[models_value point $d sfl 10 1 2] + [models_value point $d sth 10 1 2]}]
    models_near $fit $psd 0.05
}

test fit_models-2.1 {nfet W=10 L=1 I=2: fitted sfl + sth within 5 % of a separate .noise run} -body {
    models_noise_case nfet_01v8
} -result ok
test fit_models-2.2 {pfet W=10 L=1 I=2: fitted sfl + sth within 5 % of a separate .noise run} -body {
    models_noise_case pfet_01v8
} -result ok

# ---------------------------------------------------------------------------
#  3. The thermal term
# ---------------------------------------------------------------------------
#
# Hand: gamma = sth gm / (4 k T). In weak inversion the channel noise is
# shot noise, 2 q I, with gm = I / (n Vt): gamma = n / 2, 0.6 .. 0.75 for
# n = 1.2 .. 1.5; in strong inversion a long channel gives (2/3) n, 0.8
# .. 1.0. Between 0.5 and 1.5 covers both; 4 k T = 1.6576e-20 J at
# 300.15 K.
proc models_gamma {d} {
    global models_boltzmann models_kelvin
    set gm [expr {[models_value point $d gm 10 1 2] * 1e-6}]
    set sth [models_value point $d sth 10 1 2]
    models_between [expr {$sth * $gm / (4.0 * $models_boltzmann * $models_kelvin)}] 0.5 1.5
}

test fit_models-3.1 {nfet W=10 L=1 I=2: gamma = sth gm / 4kT within 0.5 .. 1.5} -body {
    models_gamma nfet_01v8
} -result ok
test fit_models-3.2 {pfet W=10 L=1 I=2: gamma = sth gm / 4kT within 0.5 .. 1.5} -body {
    models_gamma pfet_01v8
} -result ok

# ---------------------------------------------------------------------------
#  4. The PNP's slope along the bias law
# ---------------------------------------------------------------------------
#
# Hand: VEB = Vt ln(I / IS). Along the law I (T/T0) R(T0)/R(T),
# d ln I / dT = 1/T - tc1', so VEB falls slower than at a fixed current:
#   dveb_dt - dveb_dt_ptat = Vt (1/T - tc1') = k/q + Vt |tc1'|
# and dveb_dt_ptat is the smaller. tc1' is the corrected resistor's tc1
# about 27 C (benches/kit.tcl), from the card resbody of
# continuous/models_resistors.spice: tc1 = -1.47e-3 - 5e-7 * rs with
# rs = 2000 (continuous/parameters_res_nom.spice), tc2 = 2.7e-6, tnom 25:
#   a = -2.47e-3, b = 2.7e-6, 27 - 25 = 2
#   tc1' = (a + 4b) / (1 + 2a + 4b) = -2.4592e-3 / 0.995071 = -2.4714e-3
#   k/q = 86.17 uV/K, Vt = 25.865 mV, Vt |tc1'| = 63.92 uV/K
#   sum 150.1 uV/K; 20 % gives 120.1 .. 180.1 uV/K
proc models_pnp_figure {a b} {
    global models_boltzmann models_charge models_kelvin
    set tc1 [expr {($a + 4.0 * $b) / (1.0 + 2.0 * $a + 4.0 * $b)}]
    set vt [expr {$models_boltzmann * $models_kelvin / $models_charge}]
    expr {$models_boltzmann / $models_charge + $vt * abs($tc1)}
}
set models_pnp_hand [models_pnp_figure -2.47e-3 2.7e-6]

test fit_models-4.1 {pnp at 1 uA: dveb_dt - dveb_dt_ptat within 20 % of k/q + Vt |tc1'|, 150.1 uV/K} -body {
    set fixed [models_value point pnp_05v5 dveb_dt - - 1]
    set ptat [models_value point pnp_05v5 dveb_dt_ptat - - 1]
    models_near [expr {$fixed - $ptat}] $models_pnp_hand 0.20
} -result ok
test fit_models-4.2 {pnp at 1 uA: dveb_dt_ptat is the smaller slope} -body {
    expr {[models_value point pnp_05v5 dveb_dt_ptat - - 1] < [models_value point pnp_05v5 dveb_dt - - 1]}
} -result 1

# ---------------------------------------------------------------------------
#  5. gds_lo
# ---------------------------------------------------------------------------
#
# Hand: the sweep's vds_lo is 2/(gm/I) + 4 kT/q from the same row's gm
# and id; 4 kT/q = 4 (1.380649e-23)(300.15) / 1.602176634e-19 = 0.10346 V.
# The low copy sits nearer the triode edge, so gds_lo > gds.
proc models_vds_lo {d} {
    global models_boltzmann models_kelvin models_charge
    set r [models_row point $d 10 1 2]
    set thermal [expr {4.0 * $models_boltzmann * $models_kelvin / $models_charge}]
    set want [expr {2.0 * [dict get $r id] / [dict get $r gm] + $thermal}]
    list [models_near [dict get $r vds_lo] $want 0.01] [expr {[dict get $r gds_lo] > [dict get $r gds]}]
}

test fit_models-5.1 {nfet W=10 L=1 I=2: vds_lo within 1 % of 2/(gm/I) + 4kT/q, gds_lo > gds} -body {
    models_vds_lo nfet_01v8
} -result {ok 1}

# Second run: the device alone, its gate at the sweep's VGS from a voltage
# source, its drain swept 2 mV either side of the sweep's vds_lo; the
# slope of the drain current there, (I(+2 mV) - I(-2 mV)) / 4 mV, against
# the fitted gds_lo at W = 10, L = 1, I = 2 (10 %: a factor 2 misses).
# The current moves 1 to 2 nA over the 4 mV, no more than the 2 nA (reltol
# 1e-3 of 2 uA) by which ngspice's default lets a converged point stray:
# the slope moved 0.4 % between a .dc that starts each point afresh (hsa)
# and one that starts from the point before. The run is held at reltol
# 1e-6, where both gave the same five digits.
proc models_gds_lo_case {d} {
    global models_out
    set r [models_row point $d 10 1 2]
    set sign [expr {$d eq "nfet_01v8" ? 1 : -1}]
    set body [kit::write_xhigh_po [file join $models_out kc_res_xhigh_po.spice]]
    set dir [file join $models_out gds_run_$d]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f
    set vg [expr {$sign * [dict get $r vgs]}]
    set vd [expr {$sign * [dict get $r vds_lo]}]
    set deck "* fit_models.test: gds at the low drain voltage\n[kit::head tt -body $body]"
    append deck ".temp 27\n.option noinit reltol=1e-6\nVg g 0 dc $vg\nVd d 0 dc $vd\n"
    append deck "X1 d g 0 0 sky130_fd_pr__$d W=10 L=1\n"
    append deck ".control\ndc Vd [expr {$vd - 0.002}] [expr {$vd + 0.002}] 0.002\n"
    append deck "let g = abs(i(vd)\[2\] - i(vd)\[0\]) / 0.004\necho \"GDS \$&g\"\necho \"DONE\"\n.endc\n.end\n"
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $old
    if {$rc || ![regexp -line {^"?GDS (\S+?)"?\s*$} $text -> g] || ![string is double -strict $g]} {
        error "gds run failed for $d: $text"
    }
    models_near [models_value point $d gds_lo 10 1 2] [expr {$g * 1e6}] 0.10
}

test fit_models-5.2 {nfet W=10 L=1 I=2: fitted gds_lo within 10 % of a second run's dI/dV at vds_lo} -body {
    models_gds_lo_case nfet_01v8
} -result ok
test fit_models-5.3 {pfet W=10 L=1 I=2: fitted gds_lo within 10 % of a second run's dI/dV at vds_lo} -body {
    models_gds_lo_case pfet_01v8
} -result ok
