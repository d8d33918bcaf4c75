# ============================================================================
#  size.tcl -- sizes kc_bandgap from fits and the geometric program
# ============================================================================
#
#   tclsh sizing/size.tcl ?-fits FITS.tsv? ?-fitter CMD? ?-jobs N? ?-rounds N? ?-local 0|1?
#       ?-programs {3x3:pmos 3x3:nmos ...}? ?-objective area|supply|offset?
#       ?-set NAME=VALUE ...? ?-work DIR? ?-report FILE? ?-solution FILE?
#       ?-python PY? ?-arrays TSV? ?-iterations N?
#
# Exit status: 0 the 3 x 3 program is optimal and its sizes are written;
# 3 it is infeasible for both OTA types (the report, naming the groups
# that conflict, is written; the sizes are not); 1 any error (nothing
# written).

package require Tcl 8.6
package require json
set size_dir [file dirname [file normalize [info script]]]
set size_root [file dirname $size_dir]
source [file join $size_dir gp.tcl]

namespace eval size {
    variable t_fit 0.0
    variable log {}
    variable programs {3x3:pmos 3x3:nmos 5x5:pmos 5x5:nmos 7x7:pmos 7x7:nmos}
    # Rounds settle when alpha and the loop factor move less than alpha_tol
    # (relative) and the objective less than obj_tol
    variable alpha_tol 1e-3
    variable obj_tol   5e-4
    # Points a dimension in a refit
    variable refit_points 4
}

proc size::note {s} {
    variable log
    lappend log $s
    puts stderr "size: $s"
}

# ---- fits and refits --------------------------------------------------------

# Run refits, at most 'jobs' at a time, each in its own run folder;
# 'list' holds {out work args}; returns the wall time of each.
proc size::run_refits {fitter list jobs} {
    set times {}
    for {set k 0} {$k < [llength $list]} {incr k $jobs} {
        set batch [lrange $list $k [expr {$k + $jobs - 1}]]
        set chans {}
        set t0 [clock milliseconds]
        foreach item $batch {
            lassign $item out work extra
            set cmd [list {*}$fitter -out $out -jobs 1 -work $work {*}$extra]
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

proc size::run_fitter {fitter out jobs corners slope_corners work extra} {
    set t0 [clock milliseconds]
    set cmd [list {*}$fitter -out $out -jobs $jobs -corners $corners -slope_corners $slope_corners -work $work {*}$extra]
    if {[catch {exec {*}$cmd 2>@1} msg]} {
        error "size: the fitter failed: [join $cmd] : $msg"
    }
    if {![file exists $out]} { error "size: the fitter wrote no table at $out" }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# Rows of 'new' replace rows of 'old' with the same key.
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
proc size::solve {prob work name python} {
    global size_dir
    set pj [file join $work problem_$name.json]
    set rj [file join $work result_$name.json]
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

# The corners at which a scope's fits are used.
proc size::used_corners {prob scope} {
    set out {}
    foreach u [dict get $prob uses] {
        if {[lindex $u 0] eq $scope} { lappend out [lindex $u 7] }
    }
    return [lsort -unique $out]
}

# Refit options for a transistor (or the PNP) at the corners where its
# fits are used: from half to twice each solved size and current, taking
# in the range of an earlier refit of the same scope.
proc size::refit_args {prob values scope table} {
    variable refit_points
    set corners [size::used_corners $prob $scope]
    if {![llength $corners]} { set corners tt:27 }
    foreach {t dev w l i} [dict get $prob transistors] {
        if {$t ne $scope} continue
        set W [dict get $values $w]
        set L [dict get $values $l]
        set I [posy::eval [gp::iexpr $i] $values]
        set p [dict get $prob params]
        set rW [list [size::lo $W [dict get $p w_min]] [size::hi $W [dict get $p w_max]]]
        set rL [list [size::lo $L [dict get $p l_min]] [size::hi $L [dict get $p l_max]]]
        set rI [list [size::lo $I 0.001] [size::hi $I]]
        set old [size::own_row $table $t $dev]
        if {$old ne ""} {
            set rW [size::union $rW [dict get $old Wmin] [dict get $old Wmax]]
            set rL [size::union $rL [dict get $old Lmin] [dict get $old Lmax]]
            set rI [size::union $rI [dict get $old Imin] [dict get $old Imax]]
        }
        return [list -scope $t -devices $dev -W $rW -L $rL -I $rI -points $refit_points -corners $corners -slope_corners {}]
    }
    if {$scope eq "pnp_05v5"} {
        set I [dict get $values I_Q]
        set slope [lsearch -all -inline -not -exact $corners tt:27]
        return [list -scope all -devices pnp_05v5 -I [list [size::lo $I 0.001] [size::hi $I]] \
            -corners tt:27 -slope_corners $slope]
    }
    error "size: no refit is known for '$scope'"
}
# The union of the ranges of a scope's own gm rows at every corner, as a
# row, or "" where it has none yet.
proc size::own_row {table t dev} {
    set out ""
    foreach r $table {
        if {[dict get $r scope] ne $t || [dict get $r device] ne $dev || [dict get $r quantity] ne "gm"} continue
        if {$out eq ""} { set out $r; continue }
        foreach k {Wmin Lmin Imin} { dict set out $k [expr {min([dict get $out $k], [dict get $r $k])}] }
        foreach k {Wmax Lmax Imax} { dict set out $k [expr {max([dict get $out $k], [dict get $r $k])}] }
    }
    return $out
}
proc size::union {r lo hi} {
    lassign $r a b
    return [list [format %.4g [expr {min($a, $lo)}]] [format %.4g [expr {max($b, $hi)}]]]
}
proc size::lo {x least} { return [format %.4g [expr {max($x / 2.0, $least)}]] }
proc size::hi {x {most Inf}} { return [format %.4g [expr {min($x * 2.0, $most)}]] }

# ---- infeasibility ------------------------------------------------------------

# The groups whose relaxation alone makes the program feasible, each with
# the least factor on its right sides: a list of {group slack}, and the
# groups tried that stay infeasible.
proc size::causes {prob work name python} {
    set found {}
    set stays {}
    foreach g $gp::groups {
        if {$g eq "core"} continue
        set r [gp::relax $prob $g]
        if {$r eq ""} continue
        if {[catch {size::solve $r $work ${name}_relax_$g $python} res]} {
            lappend stays "$g (the solver gave no answer)"
            continue
        }
        if {[dict get $res status] eq "optimal"} {
            lappend found [list $g [dict get $res objective]]
        } else {
            lappend stays $g
        }
    }
    return [list $found $stays]
}

# ---- one program ------------------------------------------------------------

# Solve one program (array and OTA type) to its settled solution: rounds
# that carry alpha and the condensed constraints forward until they settle,
# refits of every fit whose range the solution leaves, and with -local 1
# one refit of every fit used around the settled solution.
proc size::program {name table params objective o} {
    variable alpha_tol
    variable obj_tol
    dict with o {}
    set prev ""
    set round 0
    set iter 0
    set solves {}
    set refits {}
    set localised 0
    set last_obj ""
    set inround 0
    set pwork [file join $work $name]
    file mkdir $pwork
    while 1 {
        set prob [gp::build $table $params $objective $prev $arrays]
        set res [size::solve $prob $pwork $iter $python]
        lappend solves [list $iter [dict get $res solve_seconds] [dict get $res wall_seconds]]
        incr iter
        if {[dict get $res status] eq "infeasible"} {
            # The round's point may lie far from any feasible one: phase
            # one, with every group relaxed, moves the point until the
            # slacks reach 1 (go on from there) or settle above it
            set found_point 0
            set last_slack ""
            for {set k 0} {$k < $iterations} {incr k} {
                set p1 [gp::relax $prob all]
                set r1 [size::solve $p1 $pwork ${iter}_phase1_$k $python]
                lappend solves [list ${iter}p$k [dict get $r1 solve_seconds] [dict get $r1 wall_seconds]]
                if {[dict get $r1 status] ne "optimal"} break
                set slack [dict get $r1 objective]
                set prev [dict remove [dict get $r1 variables] {*}[lsearch -all -inline [dict keys [dict get $r1 variables]] s_*]]
                if {$slack <= 1 + 1e-6} { set found_point 1; break }
                if {$last_slack ne "" && abs($slack / $last_slack - 1) < $obj_tol} break
                set last_slack $slack
                set prob [gp::build $table $params $objective $prev $arrays]
            }
            if {$found_point} {
                size::note "$name: phase one found a feasible point at iteration $iter"
                set last_obj ""
                continue
            }
            size::note "$name: infeasible at iteration $iter"
            lassign [size::causes $prob $pwork $name $python] found stays
            return [dict create name $name status infeasible causes $found stays $stays solves $solves \
                refits $refits round $round prob $prob table $table]
        }
        set values [dict get $res variables]
        set alpha [expr {max(([dict get $values R_ab] - [dict get $values R_b]) / [dict get $values R_ab], $gp::alpha_min)}]
        set obj [dict get $res objective]
        set lambda [core::loop_factor [dict get $values R_1] [dict get $values R_ab] [dict get $prob D]]
        set moved [expr {abs($alpha / [dict get $prob alpha] - 1) > $alpha_tol
            || abs($lambda / [dict get $prob lambda] - 1) > $alpha_tol
            || ($last_obj ne "" && abs($obj / $last_obj - 1) > $obj_tol) || $prev eq ""}]
        set last_obj $obj
        set prev $values
        # alpha of the next round: the new value, or the geometric mean of
        # the last two where it swings back
        set used [dict get $prob alpha]
        set step [expr {$alpha - $used}]
        if {[info exists last_step] && $step * $last_step < 0} {
            dict set prev alpha [expr {sqrt($alpha * $used)}]
        } else {
            dict set prev alpha $alpha
        }
        set last_step $step
        dict set prev lambda $lambda
        if {$moved} {
            if {[incr inround] >= $iterations} {
                error "size: $name: alpha and the condensed constraints did not settle in $iterations solves of round $round"
            }
            continue
        }
        set inround 0
        set out [gp::out_of_range $prob $table $values]
        set scopes [lsort -unique [lmap x $out {dict get $x scope}]]
        if {![llength $out]} {
            if {!$local || $localised} break
            set localised 1
            set scopes [lsort -unique [lmap u [dict get $prob uses] {lindex $u 0}]]
            set why local
        } else {
            set why range
        }
        if {$round >= $rounds} {
            set what [lmap x $out {format "%s %s at %s = %.4g outside %s..%s" [dict get $x scope] [dict get $x variable] [dict get $x corner] [dict get $x value] [dict get $x min] [dict get $x max]}]
            error "size: $name: the solution did not settle inside its fits after $rounds refit rounds: [join $what {; }]"
        }
        incr round
        set jobsl {}
        foreach s $scopes {
            set args [size::refit_args $prob $values $s $table]
            lappend jobsl [list [file join $pwork refit_${round}_$s.tsv] [file join $pwork fit_${round}_$s] $args]
        }
        set times [size::run_refits $fitter $jobsl $jobs]
        foreach s $scopes j $jobsl t $times {
            set table [size::merge $table [fit::read_table [lindex $j 0]]]
            lappend refits [list $round $s [lindex $j 2] $t $why]
            size::note "$name round $round: refit $s ($why) in $t s"
        }
        set last_obj ""
    }
    set final [file join $pwork fits_final.tsv]
    size::write_table $table $final "fit table of program $name after $round refit rounds, written by sizing/size.tcl"
    return [dict create name $name status optimal res $res prob $prob values $values table $table \
        round $round solves $solves refits $refits iterations $iter]
}

# ---- main ----------------------------------------------------------------------

proc size::main {argv} {
    global size_root size_dir
    variable programs
    set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set o [dict create fits "" fitter [list tclsh [file join $size_dir fit.tcl]] jobs 2 rounds 4 local 0 \
        objective area set {} work [file join $size_root build sizing] \
        report [file join $size_root docs sizing.md] solution [file join $size_dir solution.tcl] \
        python [file join $size_root build venv bin python] corners $gp::fit_corners \
        slope_corners $gp::slope_corners programs $programs arrays [file join $size_dir pnp_arrays.tsv] \
        iterations 25]
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $o $key]} { error "size: unknown option '$k'" }
        if {$key eq "set"} { dict lappend o set $v } else { dict set o $key $v }
    }
    if {[llength $argv] % 2} { error "size: options come in pairs" }
    dict with o {}
    if {![string is integer -strict $rounds] || $rounds < 0} { error "size: -rounds must be a whole number >= 0" }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "size: -jobs must be a whole number >= 1" }
    if {![string is integer -strict $iterations] || $iterations < 1} { error "size: -iterations must be a whole number >= 1" }
    if {$local ni {0 1}} { error "size: -local must be 0 or 1" }
    foreach s $set {
        if {[regexp {^(array|ota)=} $s]} { error "size: '$s': the array and the OTA type are chosen by -programs" }
    }
    set base [gp::params $set]
    if {$objective ni $gp::objectives} {
        error "size: unknown objective '$objective' (known: [join $gp::objectives {, }])"
    }
    set arraytab [gp::arrays $arrays]
    if {![llength $programs]} { error "size: no program given" }
    foreach pr $programs {
        if {![regexp {^(3x3|5x5|7x7):(pmos|nmos)$} $pr]} { error "size: unknown program '$pr' (ARRAY:OTA, e.g. 3x3:pmos)" }
    }
    if {[lsearch -glob $programs 3x3:*] < 0} { error "size: the programs must include a 3x3 one, whose sizes are written" }
    if {![file executable $python]} { error "size: no Python at $python (make venv makes it)" }
    file mkdir $work
    if {$fits eq ""} {
        set fits [file join $work fits.tsv]
        set size::t_fit [size::run_fitter $fitter $fits $jobs $corners $slope_corners [file join $work fit] {}]
        size::note "fits: $fits in $size::t_fit s"
    } elseif {![file exists $fits]} {
        error "size: no fit table at $fits"
    }
    set table [fit::read_table $fits]

    set po [dict create work $work python $python fitter $fitter jobs $jobs rounds $rounds local $local \
        iterations $iterations arrays $arraytab]
    set results {}
    foreach pr $programs {
        lassign [split $pr :] arr ota
        set p [dict merge $base [list array $arr ota $ota]]
        set t0 [clock milliseconds]
        set r [size::program [string map {: _} $pr] $table $p $objective $po]
        dict set r array $arr
        dict set r ota $ota
        dict set r params $p
        dict set r wall [expr {([clock milliseconds] - $t0) / 1000.0}]
        lappend results $r
        size::note "$pr: [dict get $r status][expr {[dict get $r status] eq "optimal" ? " [dict get $r res objective]" : ""}] ([dict get $r wall] s)"
    }
    # The written sizes: the feasible 3 x 3 program with the smaller objective
    set best ""
    foreach r $results {
        if {[dict get $r array] ne "3x3" || [dict get $r status] ne "optimal"} continue
        if {$best eq "" || [dict get $r res objective] < [dict get $best res objective]} { set best $r }
    }
    set result [dict create results $results best $best started $started fits $fits t_fit $size::t_fit \
        argv $argv objective $objective status [expr {$best eq "" ? "infeasible" : "optimal"}]]
    if {$report ne ""} { size::write_report $result $report }
    if {$best ne "" && $solution ne ""} { size::write_solution $best $solution }
    return $result
}

proc size::write_solution {r path} {
    set v [dict get $r values]
    set f [open $path.tmp w]
    puts $f "# Sizes of kc_bandgap from the geometric program. Generated by sizing/size.tcl"
    puts $f "# (see docs/sizing.md, the report of the same run); do not edit by hand."
    puts $f "# Units: W, L um; I uA; R MOhm; Cc pF. Not yet quantised to layout units."
    puts $f "set kc_bandgap_sizes \{"
    puts $f [format "    %-5s %s" array [dict get $r array]]
    puts $f [format "    %-5s %s" ota [dict get $r ota]]
    puts $f [format "    %-5s %d" N [dict get $r prob array N]]
    foreach n [lsort [dict keys $v]] {
        if {$n in {alpha lambda}} continue
        puts $f [format "    %-5s %.6g" $n [dict get $v $n]]
    }
    puts $f "\}"
    close $f
    file rename -force $path.tmp $path
}

proc size::fmt {x} { return [format %.4g $x] }

# ---- models and corner fits -------------------------------------------------------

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
    set v [dict get $r values]
    set kq $::gp::k_q
    lassign $::fit::ref_res rw rl
    set L {}
    lappend L "" "## Models and corner fits" ""
    lappend L "The figures of this section are taken at the solution's sizes and its currents at tt, 27 C,\
        from the fit rows that the program reads (a transistor's own refitted rows where it has them,\
        else the first fits over W 1 to 100 um, L 0.5 to 20 um, I 0.25 to 16 uA, whose error the\
        rows carry)." ""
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
        foreach ct {sf:0 ss:0 ff:100} {
            lassign [split $ct :] c temp
            set r1 [fit::lookup $table $t $dev $c $temp gds]
            set r2 [fit::lookup $table $t $dev $c $temp gds_lo]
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
            set sum [expr {$sum + [fit::eval [fit::lookup $table [gp::scope_of $t] $dev $c $temp cgg] $W $Lt $I]}]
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
            set n [expr {[fit::eval [fit::lookup $table [gp::scope_of $t] $dev $c $temp sfl] $W $Lt $I]
                + [fit::eval [fit::lookup $table [gp::scope_of $t] $dev $c $temp sth] $W $Lt $I]}]
            lappend cells [format %.1f [expr {sqrt($n) * 1e9}]]
        }
        set sres [fit::eval [fit::lookup $table all xhigh_po $c $temp sres] $rw $rl -]
        set fourkt [expr {4 * 1.380649e-23 * ($temp + 273.15) * 1e3}]
        lappend L "| $c | $temp | [join $cells { | }] | [format %.4f [expr {$sres / $fourkt}]] |"
    }
    return $L
}


# ---- figures --------------------------------------------------------------------

# A dict of terms evaluated at the values: {sum {name value ...}}.
proc size::terms {exprs v} {
    set out [dict create]
    set sum 0.0
    dict for {n e} $exprs {
        set x [posy::eval $e $v]
        dict set out $n $x
        set sum [expr {$sum + $x}]
    }
    return [list $sum $out]
}

# Figures of a solved program: dict of numbers from its exprs.
proc size::figures {r} {
    set v [dict get $r values]
    set ex [dict get $r prob exprs]
    set p [dict get $r params]
    set f [dict create]
    dict set f area [posy::eval [dict get $ex area] $v]
    foreach k [dict keys $ex supply,*] { dict set f $k [posy::eval [dict get $ex $k] $v] }
    foreach k [dict keys $ex line,*] { dict set f $k [posy::eval [dict get $ex $k] $v] }
    foreach k [dict keys $ex cgb,*] { dict set f $k [posy::eval [dict get $ex $k] $v] }
    foreach k [dict keys $ex tap,*] { dict set f $k [posy::eval [dict get $ex $k] $v] }
    foreach k [dict keys $ex vref,*] { dict set f $k [posy::eval [dict get $ex $k] $v] }
    foreach k [dict keys $ex noise,*] {
        lassign [size::terms [dict get $ex $k] $v] sum terms
        dict set f $k [expr {sqrt($sum)}]
        dict set f ${k},terms $terms
    }
    foreach k [dict keys $ex pm,*] {
        lassign [size::terms [dict get $ex $k] $v] sum terms
        dict set f $k [expr {90.0 - $sum * 180 / acos(-1)}]
        dict set f ${k},terms $terms
    }
    lassign [size::terms [dict get $ex sigma] $v] sum terms
    dict set f sigma [expr {sqrt($sum)}]
    dict set f sigma,terms $terms
    dict set f gain_os [posy::eval [dict get $ex gain_os] $v]
    dict set f vos [expr {sqrt([posy::eval [dict get $ex vos2] $v])}]
    set vr [lmap T {0 27 50 100} { dict get $f vref,$T }]
    dict set f tc_box [expr {([tcl::mathfunc::max {*}$vr] - [tcl::mathfunc::min {*}$vr]) / [dict get $f vref,27] / 100.0 * 1e6}]
    return $f
}
# The worst of the figures key,CORNER over a group's corners: {value corner}.
proc size::worst {f key sense} {
    set best ""
    foreach k [dict keys $f $key,*] {
        if {[string match *,terms $k]} continue
        set x [dict get $f $k]
        if {$best eq "" || ($sense eq "max" && $x > [lindex $best 0]) || ($sense eq "min" && $x < [lindex $best 0])} {
            set best [list $x [lindex [split $k ,] 1]]
        }
    }
    if {$best eq ""} { error "size: no figure $key at any corner" }
    return $best
}

# ---- report ---------------------------------------------------------------------

proc size::write_report {r path} {
    global size_dir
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
    lappend L "" "Each program was solved in rounds (alpha and the condensed constraints taken from the round\
        before), refitted where its solution left a fit's range, and solved again. The table gives the\
        solves, the refit rounds and the wall time of each." ""
    lappend L "| program | status | solves | solver time s | refit rounds | refits | wall s |" "|---|---|---|---|---|---|---|"
    foreach x [dict get $r results] {
        set st 0.0
        foreach s [dict get $x solves] { set st [expr {$st + [lindex $s 1]}] }
        lappend L "| [dict get $x name] | [dict get $x status] | [llength [dict get $x solves]] | [size::fmt $st] | [dict get $x round] | [llength [dict get $x refits]] | [size::fmt [dict get $x wall]] |"
    }
    lappend L {*}[size::comparison $r]
    lappend L "" "## Parameters" "" "The parameters of every program, with the array and the OTA type set by each." "" \
        "| name | value | meaning |" "|---|---|---|"
    set p0 [dict get [lindex [dict get $r results] 0] params]
    foreach {k d a} $gp::defaults {
        if {$k in {array ota}} continue
        lappend L "| $k | [dict get $p0 $k] | $a |"
    }
    set best [dict get $r best]
    if {$best eq ""} {
        lappend L "" "## No 3 x 3 sizing" "" "Neither OTA type gives a feasible program with the 3 x 3 array;\
            no sizes were written. The groups that conflict are named in the comparison above."
    } else {
        lappend L {*}[size::solution_report $best]
    }
    set f [open $path.tmp w]; puts $f [join $L \n]; close $f
    file rename -force $path.tmp $path
}

# The comparison of the arrays and the OTA types.
proc size::comparison {r} {
    set L {}
    lappend L "" "## Arrays and OTA types" ""
    lappend L "Each common-centroid array that kouri::pnp_array draws, with its drawn area (guard ring included,\
        sizing/pnp_arrays.tsv) in the objective, and each OTA input type. The objective is the area of\
        transistors, resistors, the PNP array and Cc. Supply current is at ff, low R, 100 C; noise at 1 kHz\
        and the phase margin at their worst corner of the program; sigma(VREF) at tt, 27 C." ""
    lappend L "| program | N | PNP array um^2 | total area um^2 (objective) | supply uA | noise uV/rtHz | sigma(VREF) mV | PM deg | C_gb pF (tt) | binding groups |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach x [dict get $r results] {
        set a [dict get $x prob array]
        if {[dict get $x status] ne "optimal"} {
            set why [join [lmap c [dict get $x causes] {format "%s (x%.4g)" [lindex $c 0] [lindex $c 1]}] ", "]
            if {$why eq ""} { set why "no single group" }
            lappend L "| [dict get $x name] | [dict get $a N] | [dict get $a area] | infeasible | | | | | | relaxing any one of: $why |"
            continue
        }
        set fg [size::figures $x]
        lassign [size::worst $fg noise max] nz nzc
        lassign [size::worst $fg pm min] pm pmc
        set groups {}
        dict for {n c} [dict get $x res constraints] {
            if {![dict get $c binds]} continue
            foreach k [dict get $x prob constraints] {
                if {[dict get $k name] eq $n && [dict get $k kind] eq "le" && [dict get $k group] ni {core}} {
                    lappend groups [dict get $k group]
                }
            }
        }
        lappend L "| [dict get $x name] | [dict get $a N] | [dict get $a area] | [size::fmt [dict get $x res objective]] | [size::fmt [dict get $fg supply,ff:100]] | [format %.3f [expr {$nz * 1e6}]] ($nzc) | [format %.3f [expr {[dict get $fg sigma] * 1e3}]] | [format %.1f $pm] ($pmc) | [size::fmt [dict get $fg cgb,tt:27]] | [join [lsort -unique $groups] {, }] |"
    }
    lappend L "" "An infeasible program names each group whose relaxation alone makes it feasible, with the least\
        factor on that group's limits; the groups so named conflict with the rest. The core's equalities are\
        never relaxed."
    foreach x [dict get $r results] {
        if {[dict get $x status] eq "optimal" || ![llength [dict get $x stays]]} continue
        lappend L "- [dict get $x name]: relaxing [join [dict get $x stays] {, }] alone leaves it infeasible."
    }
    return $L
}

# The written program: solution, predictions, worst corners, constraints.
proc size::solution_report {r} {
    set v [dict get $r values]
    set prob [dict get $r prob]
    set p [dict get $r params]
    set fg [size::figures $r]
    gp::use_table [dict get $r table]
    set ::gp::transistors [dict get $prob transistors]
    set L {}
    lappend L "" "## Solution written ([dict get $r name], objective [dict get $prob objective_name] = [size::fmt [dict get $r res objective]] um^2)" ""
    lappend L "The sizes written to sizing/solution.tcl, from the feasible 3 x 3 program with the smaller objective." ""
    lappend L "| variable | value | unit and meaning |" "|---|---|---|"
    foreach n [lsort [dict keys $v]] {
        if {$n in {alpha lambda}} continue
        lappend L "| $n | [size::fmt [dict get $v $n]] | [dict get $prob variables $n] |"
    }
    set ra [expr {[dict get $v R_ab] - [dict get $v R_b]}]
    set r3a [expr {[dict get $v R_3] - [dict get $v R_3b]}]
    set wr [dict get $v W_R]
    set rsh [expr {[posy::eval [gp::rsh [posy::var W_R]] $v] * 1e6}]
    lappend L "" "Resistors: Ra = Rc = [size::fmt [expr {$ra * 1e3}]] kOhm, Rb = Rd = [size::fmt [expr {[dict get $v R_b] * 1e3}]] kOhm,\
        R1 = [size::fmt [expr {[dict get $v R_1] * 1e3}]] kOhm, R3a = [size::fmt [expr {$r3a * 1e3}]] kOhm,\
        R3b = [size::fmt [expr {[dict get $v R_3b] * 1e3}]] kOhm; at W_R = [size::fmt $wr] um and\
        [size::fmt $rsh] ohm/sq their lengths are Ra [size::fmt [expr {$ra * 1e6 * $wr / $rsh}]] um,\
        Rb [size::fmt [expr {[dict get $v R_b] * 1e6 * $wr / $rsh}]] um, R1 [size::fmt [expr {[dict get $v R_1] * 1e6 * $wr / $rsh}]] um,\
        R3a [size::fmt [expr {$r3a * 1e6 * $wr / $rsh}]] um, R3b [size::fmt [expr {[dict get $v R_3b] * 1e6 * $wr / $rsh}]] um.\
        Ra / R_ab = [format %.4f [dict get $prob alpha]] was used in the last round and [format %.4f [expr {$ra / [dict get $v R_ab]}]] results."
    # predictions at tt, 27 C
    lappend L "" "## Predictions at tt, 27 C" ""
    lappend L "Figures of the solution at tt, 27 C, for the comparison with the first simulation of the schematic." ""
    lappend L "| figure | value |" "|---|---|"
    lappend L "| I_Q | [size::fmt [dict get $v I_Q]] uA |" "| I_L | [size::fmt [dict get $v I_L]] uA |" "| I_3 | [size::fmt [dict get $v I_3]] uA |"
    lappend L "| taps (Rb/R_ab) VEB | [format %.1f [expr {[dict get $fg tap,tt:27] * 1e3}]] mV |"
    lappend L "| VREF | [format %.2f [expr {[dict get $fg vref,27] * 1e3}]] mV |"
    lappend L "| supply current | [size::fmt [dict get $fg supply,tt:27]] uA |"
    foreach T {0 50 100} { lappend L "| VREF at $T C | [format %.2f [expr {[dict get $fg vref,$T] * 1e3}]] mV |" }
    lappend L "| box TC over 0, 27, 50, 100 C | [format %.1f [dict get $fg tc_box]] ppm/C |"
    lappend L "| VREF([dict get $p vdd_max] V) - VREF([dict get $p vdd_min] V) | [format %.3f [expr {[dict get $fg line,tt:27] * 1e3}]] mV |"
    lappend L "| noise at 1 kHz | [format %.3f [expr {[dict get $fg noise,tt:27] * 1e6}]] uV/rtHz |"
    lappend L "| sigma(VREF) | [format %.3f [expr {[dict get $fg sigma] * 1e3}]] mV |"
    lappend L "| offset gain (exact in re) | [size::fmt [dict get $fg gain_os]] |"
    lappend L "| sigma of the OTA's input offset | [format %.3f [expr {[dict get $fg vos] * 1e3}]] mV |"
    lappend L "| phase margin | [format %.1f [dict get $fg pm,tt:27]] deg |"
    lappend L "| gate-bus capacitance C_gb | [size::fmt [dict get $fg cgb,tt:27]] pF |"
    set isu [expr {[dict get $p su_ratio] * [dict get $v I_2]}]
    lappend L "| start-up current I_SU = [dict get $p su_ratio] I_2, its slew time of [dict get $p v_slew] V | [size::fmt $isu] uA, [size::fmt [expr {[dict get $p v_slew] * [dict get $fg cgb,tt:27] / $isu}]] us |"
    lappend L "" "sigma(VREF) by term at tt, 27 C (mV; root-sum-square [format %.3f [expr {[dict get $fg sigma] * 1e3}]] mV):" ""
    lappend L "| term | mV |" "|---|---|"
    foreach {n x} [lsort -stride 2 -index 1 -real -decreasing [dict get $fg sigma,terms]] { lappend L "| $n | [format %.3f [expr {sqrt($x) * 1e3}]] |" }
    # at each corner
    lappend L "" "## Each constraint at its corners" ""
    lappend L "The figure of each worst-corner constraint at every corner where the program holds it; the\
        worst is marked. Noise and the phase-margin budget are also given at tt, 27 C." ""
    lappend L "| figure | limit | [join {tt:27 sf:0 ss:0 ff:0 ff:100 ss:100 fs:100} { | }] |" "|---|---|---|---|---|---|---|---|---|"
    foreach {key unit scale limit sense} [list \
        supply uA 1 "<= [dict get $p i_max] uA (ff, 100 C)" max \
        noise uV/rtHz 1e6 "<= [format %g [expr {[dict get $p noise_max] * 1e6}]] uV/rtHz" max \
        line mV 1e3 "<= [format %g [expr {[dict get $p line_max] * 1e3}]] mV" max \
        pm deg 1 ">= [format %.1f [expr {90 - [dict get $p pm_loss] * 180 / acos(-1)}]] deg" min \
        cgb pF 1 "slewed by I_SU" max] {
        set w [lindex [size::worst $fg $key $sense] 1]
        set cells {}
        foreach ct {tt:27 sf:0 ss:0 ff:0 ff:100 ss:100 fs:100} {
            if {[dict exists $fg $key,$ct]} {
                set x [format %.4g [expr {[dict get $fg $key,$ct] * $scale}]]
                lappend cells [expr {$ct eq $w ? "**$x**" : $x}]
            } else {
                lappend cells ""
            }
        }
        lappend L "| $key ($unit) | $limit | [join $cells { | }] |"
    }
    lassign [size::worst $fg noise max] nz nzc
    lappend L "" "Noise at 1 kHz by source at $nzc, the worst noise corner (nV/rtHz, each source alone):" ""
    lappend L "| source | nV/rtHz |" "|---|---|"
    foreach {n x} [lsort -stride 2 -index 1 -real -decreasing [dict get $fg noise,$nzc,terms]] { lappend L "| $n | [format %.1f [expr {sqrt($x) * 1e9}]] |" }
    lassign [size::worst $fg pm min] pm pmc
    lappend L "" "Phase lost beyond the dominant pole at $pmc, the worst phase-margin corner (deg):" ""
    lappend L "| loss | deg |" "|---|---|"
    dict for {n x} [dict get $fg pm,$pmc,terms] { lappend L "| $n | [format %.2f [expr {$x * 180 / acos(-1)}]] |" }
    lappend L "" "Headroom at VDD = [dict get $p vdd_min] V: each constraint's sides at its corner (V)." ""
    lappend L "| constraint | left | right | margin mV |" "|---|---|---|---|"
    foreach c [dict get $prob constraints] {
        if {[dict get $c group] ne "headroom"} continue
        set n [dict get $c name]
        set cv [dict get $r res constraints $n]
        set margin [expr {([dict get $cv rhs] - [dict get $cv lhs]) * 1e3}]
        if {abs($margin) < 0.05} { set margin 0.0 }
        lappend L "| $n | [format %.4f [dict get $cv lhs]] | [format %.4f [dict get $cv rhs]] | [format %.1f $margin] |"
    }
    lappend L {*}[size::corner_report $r]
    lappend L "" "## Constraints" "" "Each constraint as lhs <= rhs (le) or lhs = rhs (eq), its group, its values at the\
        solution, and whether it binds (le: lhs/rhs >= 0.999)." ""
    lappend L "| name | group | form | lhs | rhs | lhs/rhs | binds | what |" "|---|---|---|---|---|---|---|---|"
    foreach c [dict get $prob constraints] {
        set n [dict get $c name]
        set cv [dict get $r res constraints $n]
        lappend L "| $n | [dict get $c group] | [dict get $c kind] | [size::fmt [dict get $cv lhs]] | [size::fmt [dict get $cv rhs]] | [format %.4f [dict get $cv ratio]] | [expr {[dict get $cv binds] ? "yes" : "no"}] | [dict get $c about] |"
    }
    lappend L "" "Thesis constraints 5 (equal lengths) and 6 (equal resistor widths) hold by construction: one\
        length variable for each group (L_M for M1, M2, M3, P1; L_P2 for P2, P3; L_A5 for A5, A7, A8; L_A3\
        for A3, A4; L_A1 for A1, A2) and one width W_R."
    lappend L "" "## Leg current at each corner" "" "I_L at a corner as the monomial c I_Q^eI W_R^eW that\
        gp.tcl fits (I_Q and W_R the program's values at tt, 27 C), with its error over I_Q and the\
        resistor's widths." ""
    lappend L "| corner | c | eI | eW | rms % | max % |" "|---|---|---|---|---|---|"
    foreach k [lsort [dict keys [dict get $prob exprs] leg,*]] {
        set h [dict get $prob exprs $k]
        lappend L "| [lindex [split $k ,] 1] | [format %.4f [dict get $h c]] | [format %.4f [dict get $h eI]] | [format %.5f [dict get $h eW]] | [format %.3f [dict get $h rms_pct]] | [format %.3f [dict get $h max_pct]] |"
    }
    lappend L "" "## Fits used" "" "Every fit row that the written program reads, with its error and range." "" \
        "| scope | device | corner | quantity | c | eW | eL | eI | rms % | max % | W range | L range | I range |" "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set seen {}
    foreach u [dict get $prob uses] {
        lassign $u scope device quantity rowscope W L_ I ct
        lassign [split $ct :] c T
        set row [fit::lookup [dict get $r table] $scope $device $c $T $quantity]
        set k [list [dict get $row scope] $device $quantity $ct]
        if {$k in $seen} continue
        lappend seen $k
        lappend L "| [dict get $row scope] | $device | $ct | $quantity | [size::fmt [dict get $row c]] | [dict get $row eW] | [dict get $row eL] | [dict get $row eI] | [dict get $row rms_pct] | [dict get $row max_pct] | [dict get $row Wmin]..[dict get $row Wmax] | [dict get $row Lmin]..[dict get $row Lmax] | [dict get $row Imin]..[dict get $row Imax] |"
    }
    return $L
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} r]} {
        puts stderr $r
        exit 1
    }
    if {[dict get $r status] eq "infeasible"} {
        puts "size: infeasible: no 3x3 program meets every constraint (report written, no sizes)"
        exit 3
    }
    set b [dict get $r best]
    puts "size: optimal: [dict get $b name] after [dict get $b round] refit rounds; objective [dict get $b res objective]"
    exit 0
}
