# size: sizes kc_bandgap from code. Fit the kit's devices from ngspice
# sweeps (sizing/fit.tcl), solve the thesis's constraints as a geometric
# program (sizing/gp.tcl, sizing/solve.py); if a solved width, length or
# current lies outside the range its fit was made over, refit that device
# around the solution and solve again, a bounded number of rounds; then
# write the solution and the report docs/sizing.md.
#
#   tclsh sizing/size.tcl ?-fits FITS.tsv? ?-fitter CMD? ?-jobs N? ?-rounds N? ?-local 0|1?
#       ?-objective area|supply|offset? ?-set NAME=VALUE ...? ?-work DIR?
#       ?-report FILE? ?-solution FILE? ?-python PY?
#
# -local 1 refits, once the solution lies inside every range, each fitted
# device around the solution and solves again (the thesis refitted so, for
# smaller errors between program and simulation); -rounds bounds all
# rounds of refits together.
# -fits takes a fit table that exists (else fit.tcl makes one); -fitter is
# the command that fits and refits (default: tclsh sizing/fit.tcl), run as
#   CMD -out FILE -jobs N -corners LIST -slope_corners LIST -work DIR        (the first fit)
#   CMD -out FILE -jobs 1 -corners tt:27 -work DIR -scope NAME -devices DEV -W {lo hi} -L {lo hi} -I {lo hi}
# (-work: a run folder of its own for each fit and refit). The fit table
# must hold every row of the worst-corner program (gp::corner_needs).
# Exit status: 0 optimal and settled; 3 infeasible (nothing written);
# 1 any error (nothing written): a missing or garbled input, a solver that
# fails, a refit that does not settle within -rounds.

package require Tcl 8.6
package require json
set size_dir [file dirname [file normalize [info script]]]
set size_root [file dirname $size_dir]
source [file join $size_dir gp.tcl]

namespace eval size {
    variable t_fit 0.0
    variable log {}
}

proc size::note {s} {
    variable log
    lappend log $s
    puts stderr "size: $s"
}

# Run several refits at once, at most 'jobs' at a time, each in a run
# folder of its own with one ngspice job. 'list' holds {out work args};
# returns the wall time of each, in order. Any failure is an error.
proc size::run_refits {fitter list jobs} {
    set times {}
    for {set k 0} {$k < [llength $list]} {incr k $jobs} {
        set batch [lrange $list $k [expr {$k + $jobs - 1}]]
        set chans {}
        set t0 [clock milliseconds]
        foreach item $batch {
            lassign $item out work extra
            set cmd [list {*}$fitter -out $out -jobs 1 -corners tt:27 -work $work {*}$extra]
            lappend chans [list [open |[concat $cmd [list 2>@1]] r] $cmd $out]
        }
        set errs {}
        foreach c $chans {
            lassign $c ch cmd out
            set text [read $ch]
            if {[catch {close $ch} msg]} {
                lappend errs "[join $cmd]: $text $msg"
            } elseif {![file exists $out]} {
                lappend errs "[join $cmd]: wrote no table"
            }
            lappend times [expr {([clock milliseconds] - $t0) / 1000.0}]
        }
        if {[llength $errs]} { error "size: a refit failed: [join $errs {; }]" }
    }
    return $times
}

# Run the fitter; returns its wall time in seconds.
proc size::run_fitter {fitter out jobs corners slope_corners work extra} {
    set t0 [clock milliseconds]
    set cmd [list {*}$fitter -out $out -jobs $jobs -corners $corners -slope_corners $slope_corners -work $work {*}$extra]
    if {[catch {exec {*}$cmd 2>@1} msg]} {
        error "size: the fitter failed: [join $cmd] : $msg"
    }
    if {![file exists $out]} { error "size: the fitter wrote no table at $out" }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# Rows of 'new' replace rows of 'old' with the same scope, device, corner,
# temperature and quantity.
proc size::merge {old new} {
    set keys {}
    foreach r $new { lappend keys [size::key $r] }
    set out {}
    foreach r $old { if {[size::key $r] ni $keys} { lappend out $r } }
    return [concat $out $new]
}
proc size::key {r} {
    return [list [dict get $r scope] [dict get $r device] [dict get $r corner] [dict get $r temp] [dict get $r quantity]]
}

set size::columns {scope device corner temp quantity c eW eL eI rms_pct max_pct Wmin Wmax Lmin Lmax Imin Imax points}
proc size::write_table {rows path header} {
    set f [open $path.tmp w]
    puts $f "# $header"
    puts $f [join $size::columns \t]
    foreach r $rows { puts $f [join [lmap k $size::columns {dict get $r $k}] \t] }
    close $f
    file rename -force $path.tmp $path
}

# Solve once: write the problem, run solve.py, read its answer.
proc size::solve {prob work round python} {
    global size_dir
    set pj [file join $work problem_$round.json]
    set rj [file join $work result_$round.json]
    file delete -force $rj
    set f [open $pj w]; puts $f [gp::json $prob]; close $f
    set t0 [clock milliseconds]
    if {[catch {exec $python [file join $size_dir solve.py] $pj $rj 2>@1} msg]} {
        error "size: solve.py failed on $pj: $msg"
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file exists $rj]} { error "size: solve.py wrote no result for $pj" }
    set f [open $rj]; set res [json::json2dict [read $f]]; close $f
    dict set res wall_seconds $wall
    return $res
}

# Ranges for the refit of a transistor (or the PNP): from half to twice
# each solved size and current. Where the scope was refitted before, the
# new range also takes in the old one, so that a solution that moves back
# and forth between two neighbouring ranges ends inside one fit.
proc size::refit_args {prob values scope table} {
    variable ::gp::transistors
    set p [dict get $prob params]
    foreach {t dev w l i} $::gp::transistors {
        if {$t ne $scope} continue
        set W [dict get $values $w]
        set L [dict get $values $l]
        set I [posy::eval [gp::iexpr $i] $values]
        set rW [list [size::lo $W 0.42] [size::hi $W]]
        set rL [list [size::lo $L 0.15] [size::hi $L]]
        set rI [list [size::lo $I 0.001] [size::hi $I]]
        set old [size::own_row $table $t $dev $p]
        if {$old ne ""} {
            set rW [size::union $rW [dict get $old Wmin] [dict get $old Wmax]]
            set rL [size::union $rL [dict get $old Lmin] [dict get $old Lmax]]
            set rI [size::union $rI [dict get $old Imin] [dict get $old Imax]]
        }
        return [list -scope $t -devices $dev -W $rW -L $rL -I $rI]
    }
    if {$scope eq "pnp_05v5"} {
        set I [dict get $values I_Q]
        # fit.tcl refits a PNP as the device's own ("all") rows, which
        # replace the global ones in the merge.
        return [list -scope all -devices pnp_05v5 -I [list [size::lo $I 0.001] [size::hi $I]]]
    }
    error "size: no refit is known for '$scope'"
}
# The gm row of a transistor's own scope, or "" where it has none yet.
proc size::own_row {table t dev p} {
    foreach r $table {
        if {[dict get $r scope] eq $t && [dict get $r device] eq $dev && [dict get $r quantity] eq "gm"
            && [dict get $r corner] eq [dict get $p corner] && [dict get $r temp] == [dict get $p temp]} {
            return $r
        }
    }
    return ""
}
proc size::union {r lo hi} {
    lassign $r a b
    return [list [format %.4g [expr {min($a, $lo)}]] [format %.4g [expr {max($b, $hi)}]]]
}
proc size::lo {x least} { return [format %.4g [expr {max($x / 2.0, $least)}]] }
proc size::hi {x} { return [format %.4g [expr {$x * 2.0}]] }

proc size::main {argv} {
    global size_root size_dir
    variable log
    set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set o [dict create fits "" fitter [list tclsh [file join $size_dir fit.tcl]] jobs 2 rounds 4 local 0 \
        objective area set {} work [file join $size_root build sizing] \
        report [file join $size_root docs sizing.md] solution [file join $size_dir solution.tcl] \
        python [file join $size_root build venv bin python] corners $gp::fit_corners \
        slope_corners $gp::slope_corners]
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $o $key]} { error "size: unknown option '$k'" }
        if {$key eq "set"} { dict lappend o set $v } else { dict set o $key $v }
    }
    dict with o {}
    if {![string is integer -strict $rounds] || $rounds < 0} { error "size: -rounds must be a whole number >= 0" }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "size: -jobs must be a whole number >= 1" }
    if {$local ni {0 1}} { error "size: -local must be 0 or 1" }
    set params [gp::params $set]
    if {$objective ni $gp::objectives} {
        error "size: unknown objective '$objective' (known: [join $gp::objectives {, }])"
    }
    if {![file executable $python]} { error "size: no Python at $python (make venv makes it)" }
    file mkdir $work
    # Fit table.
    if {$fits eq ""} {
        set fits [file join $work fits.tsv]
        set size::t_fit [size::run_fitter $fitter $fits $jobs $corners $slope_corners [file join $work fit] {}]
        size::note "fits: $fits in $size::t_fit s"
    } elseif {![file exists $fits]} {
        error "size: no fit table at $fits"
    }
    set table [fit::read_table $fits]
    set source_fits $fits
    gp::corner_fits $table

    set round 0
    set solves {}
    set refits {}
    set localised 0
    while 1 {
        set prob [gp::build $table $params $objective]
        set res [size::solve $prob $work $round $python]
        lappend solves [list $round [dict get $res solve_seconds] [dict get $res wall_seconds]]
        if {[dict get $res status] eq "infeasible"} {
            size::note "round $round: infeasible"
            return [dict create status infeasible round $round solves $solves]
        }
        if {[dict get $res status] ne "optimal"} {
            error "size: solve.py answered '[dict get $res status]'"
        }
        set values [dict get $res variables]
        set out [gp::out_of_range $prob $table $values]
        set scopes [lsort -unique [lmap x $out {dict get $x scope}]]
        if {![llength $out]} {
            # Settled. With -local 1, refit once every device that a fit
            # is used for around the solution (the thesis's second
            # refit, for smaller errors), then go on checking ranges.
            if {!$local || $localised} break
            set localised 1
            set scopes [lsort -unique [lmap u [dict get $prob uses] {lindex $u 0}]]
            set why local
        } else {
            set why range
        }
        if {$round >= $rounds} {
            set what [lmap x $out {format "%s %s = %.4g outside %s..%s" [dict get $x scope] [dict get $x variable] [dict get $x value] [dict get $x min] [dict get $x max]}]
            error "size: the solution did not settle inside its fits after $rounds refit rounds: [join $what {; }]"
        }
        incr round
        set jobsl {}
        foreach s $scopes {
            set args [size::refit_args $prob $values $s $table]
            lappend jobsl [list [file join $work refit_${round}_$s.tsv] [file join $work fit_${round}_$s] $args]
        }
        set times [size::run_refits $fitter $jobsl $jobs]
        foreach s $scopes j $jobsl t $times {
            set table [size::merge $table [fit::read_table [lindex $j 0]]]
            lappend refits [list $round $s [lindex $j 2] $t $why]
            size::note "round $round: refit $s ($why: [lindex $j 2]) in $t s"
        }
    }
    set final [file join $work fits_final.tsv]
    size::write_table $table $final "fit table after $round refit rounds, written by sizing/size.tcl from $source_fits"
    set result [dict create status optimal round $round solves $solves refits $refits res $res started $started \
        prob $prob params $params table $table fits $source_fits t_fit $size::t_fit argv $argv]
    if {$solution ne ""} { size::write_solution $result $solution }
    if {$report ne ""} { size::write_report $result $report }
    return $result
}

proc size::write_solution {r path} {
    set v [dict get $r res variables]
    set f [open $path.tmp w]
    puts $f "# Sizes of kc_bandgap from the geometric program. Generated by sizing/size.tcl"
    puts $f "# (see docs/sizing.md, the report of the same run); do not edit by hand."
    puts $f "# Units: W, L um; I uA; R MOhm; D = ln N. Not yet quantised to layout units."
    puts $f "set kc_bandgap_sizes \{"
    foreach n [lsort [dict keys $v]] {
        puts $f [format "    %-5s %.6g" $n [dict get $v $n]]
    }
    puts $f "\}"
    close $f
    file rename -force $path.tmp $path
}

proc size::fmt {x} { return [format %.4g $x] }

# The card's tc1 and tc2 of res_xhigh_po about its tnom of 25 C at a
# corner's sheet resistance (continuous/models_resistors.spice), for the
# report's hand figures.
proc size::card_tc {corner} {
    set rs [dict get {tt 2000 ss 2300 ff 1700 sf 2000 fs 2000} $corner]
    return [list [expr {-1.47e-3 - 5e-7 * $rs}] 2.7e-6]
}

# W, L and I of transistor t at the solution.
proc size::operating {t values} {
    foreach {n dev w l i} $::gp::transistors {
        if {$n ne $t} continue
        set I [expr {$i eq "-" ? "" : [posy::eval [gp::iexpr $i] $values]}]
        return [list $dev [dict get $values $w] [dict get $values $l] $I]
    }
    error "size: unknown transistor '$t'"
}

# The report's section on the models and the corner fits: R(T) of one
# unit resistor, the PNP slopes, gds at a low drain voltage, the gate
# bus and the noise coefficients, each from the run's fit table.
proc size::corner_report {r} {
    set table [dict get $r table]
    set v [dict get $r res variables]
    set kq $::gp::k_q
    lassign $::fit::ref_res rw rl
    set L {}
    lappend L "" "## Models and corner fits" ""
    lappend L "Refits are made at tt, 27 C only. Every figure of this section at another corner comes from\
        the run's first fits over the whole range (W 1 to 100 um, L 0.5 to 20 um, I 0.25 to 16 uA), whose\
        error the fit rows carry (rms_pct): the corner figures show the models and their trends, and the\
        worst-corner program will refit around its solution at each corner it uses." ""
    lappend L "Every deck of the fits loads the models through benches/kit.tcl: first the corrected\
        res_xhigh_po body, which benches/kit.tcl writes at each run from the installed kit's own card\
        (the kit's expression, mismatch and heads; the card's tc1 and tc2 rewritten about 27 C; noisy=1),\
        then the kit's section for the corner, with high resistors and capacitors at ss and low ones at ff.\
        The fits that rest on the corrected body are rsh and sres of xhigh_po (every corner and temperature)\
        and dveb_dt_ptat of the PNP, whose bias current follows a corrected unit; the MOS fits and the\
        PNP's veb and dveb_dt do not pass current through a resistor."
    lappend L "" "R of one unit resistor (W $rw um, L $rl um) from the rsh fits of this run, with the ratio\
        R(100 C) / R(0 C) beside the card's own, (1 + tc1 dT + tc2 dT^2) at dT = 75 K over the same at\
        dT = -25 K about its tnom of 25 C, tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 at the corner's sheet\
        resistance rs (2000, 2300 at ss, 1700 at ff ohm/sq). The rsh fit's own error (rms, in the table of\
        fits) applies to each R; it is nearly the same at every temperature, so the ratio is closer." ""
    lappend L "| corner | R(0 C) kOhm | R(27 C) kOhm | R(100 C) kOhm | R(100)/R(0) | card |" "|---|---|---|---|---|---|"
    foreach c {tt ss ff sf fs} {
        lassign [size::card_tc $c] a b
        set card [expr {(1 + $a * 75 + $b * 75 * 75) / (1 - $a * 25 + $b * 25 * 25)}]
        set R {}
        foreach t {0 27 100} {
            set row [fit::lookup $table all xhigh_po $c $t rsh]
            lappend R [expr {[fit::eval $row $rw $rl -] * $rl / $rw / 1e3}]
        }
        lassign $R r0 r27 r100
        lappend L "| $c | [format %.2f $r0] | [format %.2f $r27] | [format %.2f $r100] | [format %.4f [expr {$r100 / $r0}]] | [format %.4f $card] |"
    }
    set iq [dict get $v I_Q]
    lappend L "" "Slope of one PNP unit's VEB at the solution's I_Q = [size::fmt $iq] uA: at a fixed current\
        (dveb_dt) and with the current following the core's bias law I_Q (T/T0) R(T0)/R(T) (dveb_dt_ptat),\
        both from this run's fits, and their difference beside k/q + Vt |tc1(T)|, tc1(T) = (dR/dT)/R of the\
        corrected unit at T by the card (design review S1). The program uses dveb_dt_ptat." ""
    lappend L "| corner | T C | dveb_dt mV/K | dveb_dt_ptat mV/K | difference uV/K | k/q + Vt abs(tc1) uV/K |" "|---|---|---|---|---|---|"
    foreach c {tt ss ff sf fs} {
        lassign [size::card_tc $c] a b
        foreach t {0 27 50 100} {
            set s1 [fit::eval [fit::lookup $table all pnp_05v5 $c $t dveb_dt] - - $iq]
            set s2 [fit::eval [fit::lookup $table all pnp_05v5 $c $t dveb_dt_ptat] - - $iq]
            set d [expr {$t - 25.0}]
            set tc [expr {($a + 2 * $b * $d) / (1 + $a * $d + $b * $d * $d)}]
            set hand [expr {$kq + $kq * ($t + 273.15) * abs($tc)}]
            lappend L "| $c | $t | [format %.4f [expr {$s1 * 1e3}]] | [format %.4f [expr {$s2 * 1e3}]] | [format %.1f [expr {($s1 - $s2) * 1e6}]] | [format %.1f [expr {$hand * 1e6}]] |"
        }
    }
    lappend L "" "Output conductance at VDS = VGS (gds) and at the drain voltage that a 1.3 V supply leaves,\
        2/(gm/I) + 4 kT/q (gds_lo), at each corner of the line-regulation constraint, for M1 and the\
        OTA's second stage A6 at the solution's sizes (design review S3)." ""
    lappend L "| transistor | corner | T C | gds nS | gds_lo nS | gds_lo / gds | fit rms % (gds, gds_lo) |" "|---|---|---|---|---|---|---|"
    foreach t {M1 A6} {
        lassign [size::operating $t $v] dev W Lt I
        foreach ct {sf:0 ss:0 ff:100 ss:100 fs:100} {
            lassign [split $ct :] c temp
            set r1 [fit::lookup $table all $dev $c $temp gds]
            set r2 [fit::lookup $table all $dev $c $temp gds_lo]
            set g1 [fit::eval $r1 $W $Lt $I]
            set g2 [fit::eval $r2 $W $Lt $I]
            lappend L "| $t | $c | $temp | [format %.3g [expr {$g1 * 1e3}]] | [format %.3g [expr {$g2 * 1e3}]] | [format %.2f [expr {$g2 / $g1}]] | [dict get $r1 rms_pct], [dict get $r2 rms_pct] |"
        }
    }
    lappend L "" "Gate capacitance of the gate bus, M1 + M2 + M3 at the solution's sizes, from the cgg fits\
        (the simulator's total gate capacitance at the operating point; design review B5, S5)." ""
    lappend L "| corner | T C | C_gb pF |" "|---|---|---|"
    foreach ct {tt:27 ff:0 ff:100 ss:0 ss:100} {
        lassign [split $ct :] c temp
        set sum 0.0
        foreach t {M1 M2 M3} {
            lassign [size::operating $t $v] dev W Lt I
            set sum [expr {$sum + [fit::eval [fit::lookup $table all $dev $c $temp cgg] $W $Lt $I]}]
        }
        lappend L "| $c | $temp | [format %.3g [expr {$sum / 1e3}]] |"
    }
    lappend L "" "Input-referred noise at 1 kHz, sqrt(sfl + sth), of the OTA's input device A1 and of the mirror\
        device M1 at the solution's sizes, and the resistor's noise over 4kTR (sres / 4kT), at the noise\
        corners (design review B2)." ""
    lappend L "| corner | T C | A1 nV/rtHz | M1 nV/rtHz | resistor sres / 4kT |" "|---|---|---|---|---|"
    foreach ct {tt:27 ss:100 sf:0 sf:100} {
        lassign [split $ct :] c temp
        set cells {}
        foreach t {A1 M1} {
            lassign [size::operating $t $v] dev W Lt I
            set n [expr {[fit::eval [fit::lookup $table all $dev $c $temp sfl] $W $Lt $I]
                + [fit::eval [fit::lookup $table all $dev $c $temp sth] $W $Lt $I]}]
            lappend cells [format %.1f [expr {sqrt($n) * 1e9}]]
        }
        set sres [fit::eval [fit::lookup $table all xhigh_po $c $temp sres] $rw $rl -]
        set fourkt [expr {4 * 1.380649e-23 * ($temp + 273.15) * 1e3}]
        lappend L "| $c | $temp | [join $cells { | }] | [format %.4f [expr {$sres / $fourkt}]] |"
    }
    return $L
}

proc size::write_report {r path} {
    global size_dir
    set res [dict get $r res]
    set v [dict get $res variables]
    set prob [dict get $r prob]
    set p [dict get $r params]
    set ex [dict get $prob exprs]
    set f [open [file join $size_dir derivations.md]]; set deriv [read $f]; close $f
    set L {}
    lappend L "<!-- Generated by sizing/size.tcl from sizing/derivations.md and the run below; edit those, not this file. -->"
    lappend L [string trimright $deriv]
    lappend L "" "## The run" ""
    lappend L "Run \"size [dict get $r started] UTC\", made by `tclsh sizing/size.tcl [join [dict get $r argv]]` (`make size` runs it so)."
    if {[dict get $r t_fit] > 0} {
        lappend L "Fits: made by sizing/fit.tcl in this run, wall time [size::fmt [dict get $r t_fit]] s."
    } else {
        lappend L "Fits: the table [file tail [dict get $r fits]], given to the run."
    }
    lappend L "Refit rounds: [dict get $r round]."
    foreach x [dict get $r refits] {
        lassign $x round scope args t why
        set reason [expr {$why eq "local" ? "around the settled solution" : "outside its fit's range"}]
        lappend L "- round $round: $scope ($reason) refitted over [lrange $args 2 end] ([size::fmt $t] s)"
    }
    foreach s [dict get $r solves] {
        lassign $s round t wall
        lappend L "Solve of round $round: [size::fmt $t] s in the solver ([size::fmt $wall] s with start-up), CVXPY [dict get $res cvxpy], [dict get $res solver]."
    }
    lappend L "" "## Parameters" "" "| name | value | meaning |" "|---|---|---|"
    foreach {k d a} $gp::defaults { lappend L "| $k | [dict get $p $k] | $a |" }
    lappend L "" "## Solution (objective: [dict get $prob objective_name] = [size::fmt [dict get $res objective]])" ""
    lappend L "| variable | value | unit and meaning |" "|---|---|---|"
    foreach n [lsort [dict keys $v]] { lappend L "| $n | [size::fmt [dict get $v $n]] | [dict get $prob variables $n] |" }
    # Derived figures.
    set wr [dict get $v W_R]
    set rsh [expr {[posy::eval [gp::rsh [posy::var W_R]] $v] * 1e6}]
    set N [expr {exp([dict get $v D])}]
    set ra [expr {[dict get $v R_ab] - [dict get $v R_b]}]
    set r3a [expr {[dict get $v R_3] - [dict get $v R_3b]}]
    set g [gp::offset_gain [expr {[dict get $v W_M3] / [dict get $v W_M]}] [dict get $v R_3b] [dict get $v R_1] [dict get $v R_ab] [dict get $v R_b]]
    set vos [expr {sqrt([posy::eval [dict get $ex vos2] $v])}]
    lappend L "" "## Derived figures" ""
    lappend L "- N = e^D = [size::fmt $N] (the layout of this release is the 3 x 3 array, N = 8)."
    lappend L "- Ra = Rc = R_ab - R_b = [size::fmt [expr {$ra * 1e3}]] kOhm; Rb = Rd = [size::fmt [expr {[dict get $v R_b] * 1e3}]] kOhm; R1 = [size::fmt [expr {[dict get $v R_1] * 1e3}]] kOhm; R3a = [size::fmt [expr {$r3a * 1e3}]] kOhm; R3b = [size::fmt [expr {[dict get $v R_3b] * 1e3}]] kOhm."
    lappend L "- Resistor lengths at W_R = [size::fmt $wr] um and [size::fmt $rsh] ohm/sq (L = R W / rsh): Ra [size::fmt [expr {$ra * 1e6 * $wr / $rsh}]] um, Rb [size::fmt [expr {[dict get $v R_b] * 1e6 * $wr / $rsh}]] um, R1 [size::fmt [expr {[dict get $v R_1] * 1e6 * $wr / $rsh}]] um, R3a [size::fmt [expr {$r3a * 1e6 * $wr / $rsh}]] um, R3b [size::fmt [expr {[dict get $v R_3b] * 1e6 * $wr / $rsh}]] um."
    lappend L "- Gain from the OTA's input offset to VREF: [size::fmt $g] (the thesis's design had 17.8); sigma of the OTA's input offset [size::fmt [expr {$vos * 1e3}]] mV; their product [size::fmt [expr {$g * $vos * 1e3}]] mV against vrefos_max = [size::fmt [expr {[dict get $p vrefos_max] * 1e3}]] mV."
    lappend L "- Supply current [size::fmt [posy::eval [dict get $ex supply] $v]] uA; area of transistors and resistors [size::fmt [posy::eval [dict get $ex area] $v]] um^2 (PNP array and Cc left out)."
    lappend L "- OTA input common mode budget [size::fmt [posy::eval [dict get $ex cm_in] $v]] V and output budget [size::fmt [posy::eval [dict get $ex hr_stage2] $v]] V, each against VDD_min = [dict get $p vdd_min] V (tt fits)."
    set h [dict get $ex leg]
    lappend L "- Leg multiplier h(I_Q) = [size::fmt [dict get $h c]] I_Q^[size::fmt [dict get $h e]], fitted over [size::fmt [dict get $h Imin]]..[size::fmt [dict get $h Imax]] uA with rms [size::fmt [dict get $h rms_pct]] % and worst [size::fmt [dict get $h max_pct]] %."
    lappend L {*}[size::corner_report $r]
    lappend L "" "## Constraints" "" "Each constraint as lhs <= rhs (le) or lhs = rhs (eq), its values at the solution, and whether it binds (le: lhs/rhs >= 0.999)." ""
    lappend L "| name | form | lhs | rhs | lhs/rhs | binds | what |" "|---|---|---|---|---|---|---|"
    foreach c [dict get $prob constraints] {
        set n [dict get $c name]
        set cv [dict get $res constraints $n]
        lappend L "| $n | [dict get $c kind] | [size::fmt [dict get $cv lhs]] | [size::fmt [dict get $cv rhs]] | [format %.4f [dict get $cv ratio]] | [expr {[dict get $cv binds] ? "yes" : "no"}] | [dict get $c about] |"
    }
    lappend L "" "Thesis constraints 5 (equal lengths) and 6 (equal resistor widths) hold by construction: one length variable for each group (L_M for M1, M2, M3, P1; L_P2 for P2, P3; L_A5 for A5, A7, A8; L_A3 for A3, A4; L_A1 for A1, A2) and one width W_R."
    lappend L "" "## Fits used" "" "| scope | device | quantity | c | eW | eL | eI | rms % | max % | W range | L range | I range |" "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set seen {}
    foreach u [dict get $prob uses] {
        lassign $u scope device quantity rowscope
        set row [fit::lookup [dict get $r table] $scope $device [dict get $p corner] [dict get $p temp] $quantity]
        set k [list [dict get $row scope] $device $quantity]
        if {$k in $seen} continue
        lappend seen $k
        lappend L "| [dict get $row scope] | $device | $quantity | [size::fmt [dict get $row c]] | [dict get $row eW] | [dict get $row eL] | [dict get $row eI] | [dict get $row rms_pct] | [dict get $row max_pct] | [dict get $row Wmin]..[dict get $row Wmax] | [dict get $row Lmin]..[dict get $row Lmax] | [dict get $row Imin]..[dict get $row Imax] |"
    }
    set f [open $path.tmp w]; puts $f [join $L \n]; close $f
    file rename -force $path.tmp $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} r]} {
        puts stderr $r
        exit 1
    }
    if {[dict get $r status] eq "infeasible"} {
        puts "size: infeasible: no sizing meets every constraint (nothing written)"
        exit 3
    }
    puts "size: optimal after [dict get $r round] refit rounds; objective [dict get $r res objective]"
    exit 0
}
