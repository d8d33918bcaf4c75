# sizing/fit.tcl -- monomial fits of the kit's devices for geometric-program
# sizing. It runs ngspice sweeps of nfet_01v8, pfet_01v8, one
# pnp_05v5_W3p40L3p40 unit and xhigh_po over a log-spaced grid at each
# corner:temp, fits q = c * W^eW * L^eL * I^eI by least squares in log
# space, reads the Pelgrom coefficients from the kit's mismatch models,
# and writes a fit table (TSV).
#
#   tclsh sizing/fit.tcl -out FILE [-jobs N] [-corners {tt:27 sf:0 ...}]
#       [-slope_corners {tt:50 ...}]
#       [-devices {nfet_01v8 pfet_01v8 pnp_05v5 xhigh_po}] [-scope all|M1]
#       [-W {1 100}] [-L {0.5 20}] [-I {0.25 16}] [-points 6]
#       [-work build/sizing/fit] [-sweeps DIR]
#
# -corners are run for every device; -slope_corners only for the PNP and
# the resistor (cheap runs: the PNP's slopes and R(T) at every corner).
# Every deck loads the models through benches/kit.tcl: the corrected
# res_xhigh_po body (written into the work folder from the installed kit
# at each run), then the kit's section for the corner, resistors and
# capacitors high at ss and low at ff as the locked corner table has them.
#
# Sourced by another script it gives the procs fit::monomial,
# fit::read_table, fit::lookup, fit::eval and fit::worst; the command-line
# main runs only when this file is the script tclsh was started with.
#
# Units: W, L in um; I in uA; gm, gds in uS; V in V; R in kOhm; noise PSD
# in V^2/Hz (sres in V^2/Hz per kOhm); cgg in fF; rsh in ohm/sq; avt in
# V*um; abeta, ar in fraction*um.
package require Tcl 8.6
package require math::linearalgebra
source [file join [file dirname [file dirname [file normalize [info script]]]] benches kit.tcl]

namespace eval fit {
    variable columns {scope device corner temp quantity c eW eL eI rms_pct
        max_pct Wmin Wmax Lmin Lmax Imin Imax points}
    variable devices {nfet_01v8 pfet_01v8 pnp_05v5 xhigh_po}
    variable corners {tt ss ff sf fs}
    # Quantities of each device; the Pelgrom rows come last.
    variable dev_quantities {
        nfet_01v8 {gm gds gds_lo gm_id vgs vth cgg sfl sth avt abeta}
        pfet_01v8 {gm gds gds_lo gm_id vgs vth cgg sfl sth avt abeta}
        pnp_05v5  {veb dveb_dt dveb_dt_ptat}
        xhigh_po  {rsh sres ar}
    }
    variable quantities {gm gds gds_lo gm_id vgs vth cgg sfl sth veb dveb_dt dveb_dt_ptat rsh sres avt abeta ar}
    # Columns of the raw sweep files, one file a device/corner/temp run.
    #   mos: W L (um), I (uA), gm gds (S), id (A), vgs vth (V, magnitudes),
    #        cgg (F, intrinsic and overlap), vds_lo (V, magnitude) and gds_lo (S) of a copy at the
    #        low drain voltage, sid_1k sid_white (drain-current noise, A^2/Hz)
    #   pnp: I (uA), veb (V at T), dveb (V, VEB(T-step/2) - VEB(T+step/2)
    #        at the fixed current I), dveb_ptat (the same with the current
    #        following the core's law), step (K)
    #   res: W L (um), V (V across), I (A through), snoise (V^2/Hz at 1 kHz
    #        across an unbiased copy)
    variable sweep_columns {
        mos {W L I gm gds id vgs vth cgg vds_lo gds_lo sid_1k sid_white}
        pnp {I veb dveb dveb_ptat step}
        res {W L V I snoise}
    }
    # The kit's allowed xhigh_po widths (um) and the subcircuit of each.
    variable res_widths {0.35 0.69 1.41 2.85 5.73}
    # Fixed grids of the devices that -W/-L do not set.
    variable res_L {2 100}
    variable pnp_I {0.05 16}
    # MOS points with |VGS| above the rated 1.8 V are left out of the fits.
    variable vmax 1.8
    # Noise: spectrum from 1 kHz to 1 THz, one point a decade; the white
    # floor is the smallest PSD at or above 1 MHz.
    variable white_fmin 1e6
    variable temp_step 1.0
    # Widest finger of a MOS device (um). The kit's widest bin ends at
    # 1010 um (a single 1068 um device finds no model); fingers of 100 um
    # are what a layout of such a device draws.
    variable finger_max 100
    # MOS points in one ngspice run
    variable chunk 36
    # Reference resistor of the PNP's bias law: one corrected unit of
    # this width and length (um), its current V/R(T) times T/T0.
    variable ref_res {1.41 20}
    # Physical constants: Boltzmann (J/K), electron charge (C).
    variable k_B 1.380649e-23
    variable q_e 1.602176634e-19
}

# ---------------------------------------------------------------------------
# Small helpers
proc fit::is_num {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) != Inf}
}
proc fit::fmt_temp {t} {
    if {$t == round($t)} { return [expr {int(round($t))}] }
    return [format %g $t]
}
proc fit::kind {device} {
    switch -- $device {
        nfet_01v8 - pfet_01v8 { return mos }
        pnp_05v5 { return pnp }
        xhigh_po { return res }
        default { error "unknown device '$device' (known: $fit::devices)" }
    }
}
# n log-spaced values from lo to hi, both ends included.
proc fit::logspace {lo hi n} {
    if {$n == 1} { return [list [expr {sqrt($lo * $hi)}]] }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {exp(log($lo) + (log($hi) - log($lo)) * $i / ($n - 1))}]
        lappend out [format %.4g $v]
    }
    return $out
}
# A list cut into parts of at most n elements.
proc fit::chunks {items n} {
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i $n} {
        lappend out [lrange $items $i [expr {$i + $n - 1}]]
    }
    return $out
}
proc fit::check_range {name r} {
    if {[llength $r] != 2} { error "range -$name must be two numbers, got '$r'" }
    lassign $r lo hi
    if {![is_num $lo] || ![is_num $hi]} { error "range -$name is not numeric: '$r'" }
    if {$lo <= 0 || $hi <= 0} { error "range -$name must be positive, got '$r'" }
    if {$lo >= $hi} { error "range -$name is inverted or empty: '$r' (need min < max)" }
    return [list [expr {double($lo)}] [expr {double($hi)}]]
}

# ---------------------------------------------------------------------------
# Least squares in log space.
# points: list of {q W L I}; a variable that does not apply may be "-".
# free: the variables whose exponents are fitted (subset of W L I); by
# default those that take more than one value over the points. Returns
# {c eW eL eI rms_pct max_pct}, the errors relative to q.
proc fit::monomial {points {free ""}} {
    set names {W L I}
    if {![llength $points]} { error "fit::monomial: no points" }
    foreach p $points {
        if {[llength $p] != 4} { error "fit::monomial: point '$p' is not {q W L I}" }
        set q [lindex $p 0]
        if {![is_num $q]} { error "fit::monomial: value '$q' is not a number" }
        if {$q <= 0} { error "fit::monomial: non-positive value $q (its log is undefined)" }
    }
    if {$free eq ""} {
        foreach n $names i {1 2 3} {
            set vals [lsort -unique -real [lmap p $points {
                set v [lindex $p $i]
                if {$v eq "-"} continue
                set v
            }]]
            if {[llength $vals] > 1} { lappend free $n }
        }
    }
    set idx {}
    foreach n $free {
        set i [lsearch -exact $names $n]
        if {$i < 0} { error "fit::monomial: unknown variable '$n' (W L I)" }
        lappend idx [expr {$i + 1}]
    }
    set k [llength $idx]
    set np [llength $points]
    if {$np < $k + 1} {
        error "fit::monomial: too few points: $np for $k free exponents (need [expr {$k + 1}])"
    }
    set A {}
    set y {}
    foreach p $points {
        set row {1.0}
        foreach i $idx {
            set v [lindex $p $i]
            if {![is_num $v] || $v <= 0} {
                error "fit::monomial: [lindex $names [expr {$i - 1}]] = '$v' is not a positive number"
            }
            lappend row [expr {log($v)}]
        }
        lappend A $row
        lappend y [expr {log([lindex $p 0])}]
    }
    # Rank check from the singular values of the design matrix.
    lassign [math::linearalgebra::determineSVD $A] U S V
    set smax [tcl::mathfunc::max {*}$S]
    set smin [tcl::mathfunc::min {*}$S]
    if {$smin <= 1e-9 * $smax} {
        error "fit::monomial: the points do not fix the exponents of {$free} (degenerate grid)"
    }
    set x [math::linearalgebra::leastSquaresSVD $A $y]
    set c [expr {exp([lindex $x 0])}]
    set e [dict create W 0.0 L 0.0 I 0.0]
    foreach n $free v [lrange $x 1 end] { dict set e $n $v }
    set sum2 0.0
    set emax 0.0
    foreach p $points r $A {
        set lf [lindex $x 0]
        foreach a [lrange $r 1 end] b [lrange $x 1 end] { set lf [expr {$lf + $a * $b}] }
        set rel [expr {exp($lf) / [lindex $p 0] - 1.0}]
        set sum2 [expr {$sum2 + $rel * $rel}]
        if {abs($rel) > $emax} { set emax [expr {abs($rel)}] }
    }
    set rms [expr {100.0 * sqrt($sum2 / $np)}]
    return [list $c [dict get $e W] [dict get $e L] [dict get $e I] $rms [expr {100.0 * $emax}]]
}

# ---------------------------------------------------------------------------
# Fit tables
proc fit::read_table {path} {
    variable columns
    variable devices
    variable quantities
    variable corners
    if {![file exists $path]} { error "fit table '$path' does not exist" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set rows {}
    set header 0
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {!$header} {
            if {[join $cells \t] ne [join $columns \t]} {
                error "fit table '$path' line $n: header is not '[join $columns { }]'"
            }
            set header 1
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "fit table '$path' line $n: [llength $cells] columns, need [llength $columns]"
        }
        set d [dict create]
        foreach k $columns v $cells { dict set d $k $v }
        set row "row [dict get $d device] [dict get $d quantity] at [dict get $d corner] [dict get $d temp] C"
        if {[dict get $d device] ni $devices} {
            error "fit table '$path' line $n: unknown device '[dict get $d device]'"
        }
        if {[dict get $d quantity] ni $quantities} {
            error "fit table '$path' line $n: unknown quantity '[dict get $d quantity]'"
        }
        if {[dict get $d corner] ni $corners} {
            error "fit table '$path' line $n: unknown corner '[dict get $d corner]'"
        }
        foreach k {temp c eW eL eI} {
            if {![is_num [dict get $d $k]]} {
                error "fit table '$path' line $n, $row: $k '[dict get $d $k]' is not a number"
            }
        }
        foreach k {rms_pct max_pct Wmin Wmax Lmin Lmax Imin Imax points} {
            set v [dict get $d $k]
            if {$v ne "-" && ![is_num $v]} {
                error "fit table '$path' line $n, $row: $k '$v' is neither a number nor '-'"
            }
        }
        lappend rows $d
    }
    if {!$header} { error "fit table '$path' has no header line" }
    return $rows
}
proc fit::lookup {table scope device corner temp quantity} {
    # the transistor's own scope first, then "all"
    set order [expr {$scope eq "all" ? {all} : [list $scope all]}]
    foreach s $order {
        foreach r $table {
            if {[dict get $r scope] eq $s && [dict get $r device] eq $device
                && [dict get $r corner] eq $corner && [dict get $r temp] == $temp
                && [dict get $r quantity] eq $quantity} {
                return $r
            }
        }
    }
    error "no fit for $device $quantity at $corner $temp C in scope '$scope' or 'all'"
}
# The corner at which a fitted quantity is worst at one point: sense max
# takes the largest value, min the least; on a tie the first corner given.
# corners: list of {corner temp}. Returns {corner temp value}.
proc fit::worst {table scope device quantity corners W L I sense} {
    if {$sense ni {max min}} { error "fit::worst: sense is max or min, got '$sense'" }
    if {![llength $corners]} { error "fit::worst: no corner given" }
    set best ""
    foreach ct $corners {
        lassign $ct corner temp
        set v [eval [lookup $table $scope $device $corner $temp $quantity] $W $L $I]
        if {$best eq "" || ($sense eq "max" && $v > [lindex $best 2])
            || ($sense eq "min" && $v < [lindex $best 2])} {
            set best [list $corner $temp $v]
        }
    }
    return $best
}
proc fit::eval {row W L I} {
    set v [dict get $row c]
    foreach n {W L I} x [list $W $L $I] {
        set e [dict get $row e$n]
        if {$e == 0} continue
        if {![is_num $x] || $x <= 0} { error "fit::eval: $n = '$x' must be a positive number" }
        set v [expr {$v * pow($x, $e)}]
    }
    return $v
}

# ---------------------------------------------------------------------------
# Sweep files
proc fit::sweep_name {device corner temp} {
    return "${device}_${corner}_[fmt_temp $temp].tsv"
}
# Reads one sweep file; returns {meta rows}, rows a list of dicts by column.
proc fit::read_sweep {path device} {
    variable sweep_columns
    set cols [dict get $sweep_columns [kind $device]]
    if {![file exists $path]} { error "sweep file '$path' does not exist" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set meta {}
    set rows {}
    set header 0
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# ngspice: (.*)$} $line -> v]} { dict set meta ngspice $v }
            continue
        }
        set cells [split $line \t]
        if {!$header} {
            if {[join $cells \t] ne [join $cols \t]} { error "sweep file '$path' line $n: header is not '[join $cols { }]'" }
            set header 1
            continue
        }
        if {[llength $cells] != [llength $cols]} {
            error "sweep file '$path' line $n: garbled line ([llength $cells] columns, need [llength $cols])"
        }
        set d [dict create]
        foreach k $cols v $cells {
            if {![is_num $v]} { error "sweep file '$path' line $n: garbled line ($k = '$v')" }
            dict set d $k $v
        }
        lappend rows $d
    }
    if {!$header} { error "sweep file '$path' has no header line" }
    if {![llength $rows]} { error "sweep file '$path' has no data" }
    return [list $meta $rows]
}
proc fit::write_sweep {path device corner temp models ngver rows} {
    variable sweep_columns
    set cols [dict get $sweep_columns [kind $device]]
    set tmp $path.tmp
    set f [open $tmp w]
    puts $f "# raw sweep written by sizing/fit.tcl: $device, corner $corner, [fmt_temp $temp] C, $models"
    puts $f "# ngspice: $ngver"
    puts $f [join $cols \t]
    foreach r $rows {
        puts $f [join [lmap k $cols {dict get $r $k}] \t]
    }
    close $f
    file rename -force $tmp $path
}

# ---------------------------------------------------------------------------
# ngspice decks. Each run has its own folder with a .spiceinit of one
# thread; head is the models part that kit::head writes for the corner.
proc fit::subckt {device} {
    return sky130_fd_pr__$device
}
proc fit::res_subckt {W} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $W]]
}
# MOS bench, one point k: replica R diode-connected at I; measured M with
# its drain held at the replica's VGS by a VCVS through a 0 V ammeter, its
# gate at the replica's VGS through a noiseless 1 MOhm / 1 F low-pass
# (pole 0.16 uHz), so only M's own drain-current noise reaches the CCVS Ho.
# A third copy Xl shares M's gate; after the first .op its drain source
# is set to the drain voltage that a low supply leaves a device in
# saturation, 2/(gm/I) + 4 kT/q from M's own gm/I, and its gds read.
proc fit::deck_mos {device head temp grid} {
    variable k_B
    variable q_e
    set sub [subckt $device]
    set sign [expr {$device eq "nfet_01v8" ? "" : "-"}]
    set out "* fit.tcl sweep: $device at $temp C\n$head"
    append out ".temp $temp\n.option noinit\n"
    set k 0
    foreach p $grid {
        lassign $p W L I
        incr k
        # A wide device is drawn as fingers of at most finger_max
        set nf [expr {int(ceil(double($W) / $fit::finger_max - 1e-9))}]
        if {$nf > 1} { set W "$W nf=$nf" }
        if {$device eq "nfet_01v8"} {
            append out "I$k 0 x$k dc ${I}u ac 1\n"
        } else {
            append out "I$k x$k 0 dc ${I}u ac 1\n"
        }
        append out "Xr$k x$k x$k 0 0 $sub W=$W L=$L\n"
        append out "Eg$k gf$k 0 x$k 0 1\nRg$k gf$k g$k 1e6 noisy=0\nCg$k g$k 0 1\n"
        append out "Ed$k dd$k 0 x$k 0 1\nVm$k dd$k d$k 0\n"
        append out "Xm$k d$k g$k 0 0 $sub W=$W L=$L\nHo$k o$k 0 Vm$k 1\n"
        append out "Vl$k l$k 0 0\nXl$k l$k g$k 0 0 $sub W=$W L=$L\n"
    }
    set vt [expr {4.0 * $k_B * ($temp + 273.15) / $q_e}]
    append out ".control\nop\n"
    for {set i 1} {$i <= $k} {incr i} {
        set m "@m.xm$i.m$sub"
        append out "let vlo$i = ${sign}(2*abs($m\[id\])/$m\[gm\] + $vt)\n"
        append out "alter vl$i dc = \$&vlo$i\n"
    }
    append out "op\n"
    # BSIM4's cgg is the intrinsic part: the overlaps are added
    for {set i 1} {$i <= $k} {incr i} {
        set m "@m.xm$i.m$sub"
        set l "@m.xl$i.m$sub"
        append out "let cg$i = $m\[cgg\] + $m\[cgso\] + $m\[cgdo\] + $m\[cgbo\]\n"
        append out "echo \"OP $i \$&$m\[gm\] \$&$m\[gds\] \$&$m\[id\] \$&v(x$i) \$&$m\[vth\]\
            \$&cg$i \$&v(l$i) \$&$l\[gds\]\"\n"
    }
    # ngspice numbers plots past the two .op ones, so each noise spectrum
    # is read as the plot before the integrated noise that ends its run.
    for {set i 1} {$i <= $k} {incr i} {
        append out "noise v(o$i) I$i dec 1 1e3 1e12\nsetplot previous\n"
        if {$i == 1} { append out "echo \"FREQ 1 \$&frequency\"\n" }
        append out "echo \"NZ $i \$&onoise_spectrum\"\n"
    }
    append out "echo \"DONE\"\n.endc\n.end\n"
    return $out
}
# PNP bench, one point k: a unit Xq at the fixed current I and a unit Xp
# fed by Bp with the core's bias law, I (T/T0) R(T0)/R(T), R one corrected
# resistor unit Xref with 1 V across. Vn holds R(T0)'s current, set by a
# first .op at T0, so that Bp gives I at T0. One .dc over temperature
# gives both slopes as central differences about T0, in one plot.
proc fit::deck_pnp {head temp grid} {
    variable temp_step
    variable ref_res
    set sub [subckt pnp_05v5_W3p40L3p40]
    lassign $ref_res rw rl
    set t0 [expr {$temp + 273.15}]
    set out "* fit.tcl sweep: pnp_05v5 at $temp C\n$head"
    # The slopes are differences of 1.8 mV between points of a .dc that
    # starts each from the one before; at the default reltol they moved
    # 0.9 %, at 1e-6 they equal those of fresh operating points
    append out ".temp $temp\n.option noinit reltol=1e-6\n"
    append out "Vref r 0 1\nXref r 0 0 [res_subckt $rw] l=$rl\nVn n0 0 1\n"
    set k 0
    foreach I $grid {
        incr k
        append out "If$k 0 e$k dc ${I}u\nXq$k 0 0 e$k $sub\n"
        append out "Bp$k 0 p$k I = [expr {$I * 1e-6}] * (temper + 273.15) / $t0 * abs(i(Vref)) / v(n0)\n"
        append out "Xp$k 0 0 p$k $sub\n"
    }
    set h [expr {$temp_step / 2.0}]
    append out ".control\nop\nlet ir0 = abs(i(vref))\nalter vn dc = \$&ir0\n"
    append out "dc temp [expr {$temp - $h}] [expr {$temp + $h}] $h\n"
    for {set i 1} {$i <= $k} {incr i} {
        append out "let veb$i = v(e$i)\[1\]\nlet dv$i = v(e$i)\[0\] - v(e$i)\[2\]\n"
        append out "let dp$i = v(p$i)\[0\] - v(p$i)\[2\]\n"
        append out "echo \"VEB $i \$&veb$i \$&dv$i \$&dp$i\"\n"
    }
    append out "echo \"DONE\"\n.endc\n.end\n"
    return $out
}
# Resistor bench, one point k: 0.1 V across one unit (R from its current)
# and an unbiased copy fed by a 1 A ac source for its noise at 1 kHz.
proc fit::deck_res {head temp grid} {
    set out "* fit.tcl sweep: xhigh_po at $temp C\n$head"
    append out ".temp $temp\n.option noinit\n"
    set k 0
    foreach p $grid {
        lassign $p W L
        incr k
        set name [res_subckt $W]
        append out "Xr$k a$k 0 0 $name l=$L\nVr$k a$k 0 0.1\n"
        append out "Xn$k n$k 0 0 $name l=$L\nIn$k 0 n$k dc 0 ac 1\n"
    }
    append out ".control\nop\n"
    for {set i 1} {$i <= $k} {incr i} {
        append out "echo \"RI $i \$&vr$i#branch\"\n"
    }
    for {set i 1} {$i <= $k} {incr i} {
        append out "noise v(n$i) In$i dec 1 1e3 1e4\nsetplot previous\n"
        append out "echo \"RN $i \$&onoise_spectrum\"\n"
    }
    append out "echo \"DONE\"\n.endc\n.end\n"
    return $out
}

# Values tagged TAG in ngspice output: dict k -> list of numbers. Every
# point 1..n must be there with nvals numbers, else an error.
proc fit::parse_tag {text tag n nvals what} {
    set got [dict create]
    foreach line [split $text \n] {
        set line [string trim $line "\" \t\r"]
        if {[lindex [split $line] 0] ne $tag} continue
        set f [regexp -all -inline {\S+} $line]
        set k [lindex $f 1]
        set vals [lrange $f 2 end]
        if {[llength $vals] != $nvals} {
            error "$what: line '$line' has [llength $vals] values, need $nvals"
        }
        foreach v $vals {
            if {![is_num $v]} { error "$what: value '$v' in line '$line' is not a number" }
        }
        dict set got $k $vals
    }
    for {set i 1} {$i <= $n} {incr i} {
        if {![dict exists $got $i]} { error "$what: no $tag value for point $i" }
    }
    return $got
}
# Raw sweep rows from the ngspice output of one run.
proc fit::parse_run {device grid text what} {
    variable white_fmin
    if {![regexp -line {^"?DONE"?\s*$} $text]} { error "$what: ngspice did not finish the control script" }
    set n [llength $grid]
    set rows {}
    switch -- [kind $device] {
        mos {
            set op [parse_tag $text OP $n 8 $what]
            set nz [parse_tag $text NZ $n 10 $what]
            set fr [lindex [dict values [parse_tag $text FREQ 1 10 $what]] 0]
            if {[llength $fr] != 10 || abs([lindex $fr 0] - 1e3) > 1e-6} {
                error "$what: noise frequencies '$fr' are not 1 kHz .. 1 THz by decades"
            }
            set k 0
            foreach p $grid {
                incr k
                lassign $p W L I
                lassign [dict get $op $k] gm gds id vgs vth cgg vlo gdslo
                set sp [lmap v [dict get $nz $k] { expr {$v * $v} }]
                set white Inf
                foreach fq $fr s $sp {
                    if {$fq >= $white_fmin && $s < $white} { set white $s }
                }
                lappend rows [dict create W $W L $L I $I gm $gm gds $gds id [expr {abs($id)}] \
                    vgs [expr {abs($vgs)}] vth [expr {abs($vth)}] cgg $cgg \
                    vds_lo [expr {abs($vlo)}] gds_lo $gdslo \
                    sid_1k [format %.6g [lindex $sp 0]] sid_white [format %.6g $white]]
            }
        }
        pnp {
            set v [parse_tag $text VEB $n 3 $what]
            set k 0
            foreach I $grid {
                incr k
                lassign [dict get $v $k] veb dveb dptat
                lappend rows [dict create I $I veb $veb dveb $dveb dveb_ptat $dptat step $fit::temp_step]
            }
        }
        res {
            set v [parse_tag $text RI $n 1 $what]
            set nz [parse_tag $text RN $n 2 $what]
            set k 0
            foreach p $grid {
                incr k
                lassign $p W L
                set s [lindex [dict get $nz $k] 0]
                lappend rows [dict create W $W L $L V 0.1 I [expr {abs([dict get $v $k])}] \
                    snoise [format %.6g [expr {$s * $s}]]]
            }
        }
    }
    return $rows
}

# Runs the decks, at most njobs ngspice processes at once. runs: list of
# {name dir}; returns dict name -> output text. Any failed run: error.
proc fit::run_all {runs njobs} {
    variable R
    array unset R
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "ngspice is not on PATH" }
    set R(running) 0
    set R(fail) {}
    set out [dict create]
    set queue $runs
    while {[llength $queue] || $R(running) > 0} {
        while {[llength $queue] && $R(running) < $njobs} {
            set queue [lassign $queue run]
            lassign $run name dir
            set old [pwd]
            cd $dir
            set ch [open |[list {*}$exe -b deck.sp 2>@1] r]
            cd $old
            fconfigure $ch -blocking 0 -translation auto
            set R(text,$name) ""
            set R(dir,$name) $dir
            incr R(running)
            fileevent $ch readable [list fit::_read $ch $name]
        }
        vwait fit::R(running)
    }
    foreach run $runs {
        set name [lindex $run 0]
        dict set out $name $R(text,$name)
    }
    if {[llength $R(fail)]} { error "ngspice failed: [join $R(fail) {; }]" }
    return $out
}
proc fit::_read {ch name} {
    variable R
    append R(text,$name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set bad [catch {close $ch} msg]
    set f [open [file join $R(dir,$name) ngspice.log] w]
    puts -nonewline $f $R(text,$name)
    close $f
    if {$bad} { lappend R(fail) "$name exited non-zero ($msg), see [file join $R(dir,$name) ngspice.log]" }
    incr R(running) -1
}

# ---------------------------------------------------------------------------
# Pelgrom coefficients, read from the kit's continuous models.
proc fit::read_kit_file {rel} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined $rel]
    if {![file exists $path]} { error "kit file \$PDK_ROOT/sky130A/libs.tech/combined/$rel does not exist" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}
proc fit::kit_param {text name} {
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> v] || ![is_num $v]} {
        error "kit: no numeric parameter $name in continuous/models_global.spice"
    }
    return $v
}
# The live (not commented) lines of one .subckt of the FET models.
proc fit::kit_subckt {text name} {
    set start [string first ".subckt  $name  d g s b" $text]
    if {$start < 0} { error "kit: no subcircuit $name in continuous/models_fet.spice" }
    set end [string first ".ends $name" $text $start]
    if {$end < 0} { error "kit: subcircuit $name is never closed" }
    set live {}
    foreach l [split [string range $text $start $end] \n] {
        if {[string index [string trimleft $l] 0] ne "*"} { lappend live $l }
    }
    return [join $live \n]
}
# Returns a dict quantity -> {value note} for the given devices. For the
# nfet the kit multiplies the whole delvto, mismatch included, by a
# geometry factor; it is evaluated at the smallest W and L of the range.
proc fit::pelgrom {devices Wr Lr} {
    set out [dict create]
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set glob [read_kit_file continuous/models_global.spice]
    set mos {}
    foreach d $devices { if {[kind $d] eq "mos"} { lappend mos $d } }
    if {[llength $mos]} { set fet [read_kit_file continuous/models_fet.spice] }
    set mmterm {*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    foreach d $mos {
        set sub [kit_subckt $fet sky130_fd_pr__$d]
        set pname sw_mm_vth0_sky130_fd_pr__$d
        set a [kit_param $glob $pname]
        if {[string first "$pname$mmterm" $sub] < 0} {
            error "kit: $d does not draw its Vth mismatch as $pname$mmterm"
        }
        if {![regexp {delvto\s*=\s*\{([^\n]*)\}} $sub -> dv]} { error "kit: no delvto in $d" }
        set fac 1.0
        set how "the mismatch term is added to delvto unscaled"
        if {[regexp {^swx_vth\*(.*)$} $dv -> geo]} {
            # delvto = swx_vth * geometry factor, swx_vth holding the mismatch
            lassign $Wr w
            lassign $Lr l
            if {![regexp {^[-+*/().0-9wl ]+$} $geo]} { error "kit: cannot read the delvto factor '$geo' of $d" }
            set fac [expr [string map [list w $w l $l] $geo]]
            set how "delvto = swx_vth*$geo, factor [format %.4f $fac] at W=$w L=$l um (the smallest of the range)"
        } elseif {[string first "+$pname$mmterm" $dv] < 0} {
            error "kit: cannot read how delvto of $d carries $pname"
        }
        # Other mismatch terms of the device: the only live MC_MM_SWITCH
        # must be the Vth one, else abeta is not zero and is not read here.
        set n [regexp -all {MC_MM_SWITCH} $sub]
        if {$n != 1} { error "kit: $d has $n live mismatch terms; only the Vth term is read here" }
        dict set out $d avt [list [expr {$a * $fac}] \
            "$pname = $a V*um (continuous/models_global.spice), sigma(dVth0) = $pname/sqrt(W*L*mult) in continuous/models_fet.spice; $how"]
        dict set out $d abeta [list 0 \
            "continuous/models_fet.spice $d: no live current-factor mismatch (its deltox and mulu0 lines are comments; the one MC_MM_SWITCH term is delvto)"]
    }
    if {"xhigh_po" in $devices} {
        set res [read_kit_file continuous/models_resistors.spice]
        set pname sw_mm_sky130_fd_pr__res_xhigh_po
        set a [kit_param $glob $pname]
        set term "rbody0*(1+$pname*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))"
        if {[string first $term $res] < 0} { error "kit: xhigh_po does not draw its body mismatch as $term" }
        dict set out xhigh_po ar [list $a \
            "$pname = $a (continuous/models_global.spice), rbody = $term in continuous/models_resistors.spice; the heads add sw_mm_sky130_fd_pr__res_generic_po_head/sqrt(w) each, not in ar"]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Fitting the raw rows of one device/corner/temp.
proc fit::in_range {v r} {
    lassign $r lo hi
    expr {$v >= $lo * (1 - 1e-6) && $v <= $hi * (1 + 1e-6)}
}
proc fit::span {pts i} {
    set vals [lmap p $pts { lindex $p $i }]
    list [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]
}
# Returns {rows notes}; rows are dicts of the table columns.
proc fit::fit_device {scope device corner temp raw opts} {
    variable vmax
    variable dev_quantities
    set rows {}
    set notes {}
    set kind [kind $device]
    set sets [dict create]
    switch -- $kind {
        mos {
            set n 0
            set drop 0
            set unresolved 0
            foreach r $raw {
                dict with r {}
                if {![in_range $W [dict get $opts W]] || ![in_range $L [dict get $opts L]]
                    || ![in_range $I [dict get $opts I]]} continue
                incr n
                if {$vgs > $vmax} { incr drop; continue }
                set w [expr {$sid_1k - $sid_white}]
                if {$gm <= 0} { error "$device $corner $temp: gm = $gm at W=$W L=$L I=$I" }
                dict lappend sets gm [list [expr {$gm * 1e6}] $W $L $I]
                dict lappend sets gds [list [expr {$gds * 1e6}] $W $L $I]
                dict lappend sets gds_lo [list [expr {$gds_lo * 1e6}] $W $L $I]
                dict lappend sets cgg [list [expr {$cgg * 1e15}] $W $L $I]
                dict lappend sets gm_id [list [expr {$gm / $id}] $W $L $I]
                dict lappend sets vgs [list $vgs $W $L $I]
                dict lappend sets vth [list $vth $W $L $I]
                # Flicker below a thousandth of the white floor is not resolved
                if {$w > 1e-3 * $sid_white} {
                    dict lappend sets sfl [list [expr {$w / ($gm * $gm)}] $W $L $I]
                } else {
                    incr unresolved
                }
                dict lappend sets sth [list [expr {$sid_white / ($gm * $gm)}] $W $L $I]
            }
            if {!$n} { error "$device $corner $temp: no sweep point inside the ranges" }
            if {$drop} { lappend notes "$device $corner [fmt_temp $temp] C: $drop of $n points have |VGS| > $vmax V and are left out" }
            if {$unresolved} {
                lappend notes "$device $corner [fmt_temp $temp] C: $unresolved of $n points have flicker noise at 1 kHz below\
                    a thousandth of the white floor and are left out of sfl"
            }
        }
        pnp {
            foreach r $raw {
                dict with r {}
                if {![in_range $I [dict get $opts Ipnp]]} continue
                dict lappend sets veb [list $veb - - $I]
                dict lappend sets dveb_dt [list [expr {$dveb / $step}] - - $I]
                dict lappend sets dveb_dt_ptat [list [expr {$dveb_ptat / $step}] - - $I]
            }
        }
        res {
            foreach r $raw {
                dict with r {}
                if {![in_range $L [dict get $opts Lres]]} continue
                if {$I <= 0} { error "$device $corner $temp: no current through W=$W L=$L" }
                dict lappend sets rsh [list [expr {$V / $I * $W / $L}] $W $L -]
                dict lappend sets sres [list [expr {$snoise / ($V / $I * 1e-3)}] $W $L -]
            }
        }
    }
    foreach q [dict get $dev_quantities $device] {
        if {$q in {avt abeta ar}} continue
        if {![dict exists $sets $q]} { error "$device $corner $temp: no points for $q inside the ranges" }
        set pts [dict get $sets $q]
        switch -- $q {
            vth { set free {W L} }
            veb - dveb_dt - dveb_dt_ptat { set free {I} }
            rsh - sres { set free {W L} }
            default { set free {W L I} }
        }
        if {[catch {monomial $pts $free} res]} {
            error "$device $corner [fmt_temp $temp] $q: $res"
        }
        lassign $res c eW eL eI rms mx
        set row [dict create scope $scope device $device corner $corner temp [fmt_temp $temp] \
            quantity $q c [format %.6g $c] eW [format %.5f $eW] eL [format %.5f $eL] \
            eI [format %.5f $eI] rms_pct [format %.3f $rms] max_pct [format %.3f $mx]]
        foreach v {W L I} i {1 2 3} {
            if {$v in $free} {
                lassign [span $pts $i] lo hi
                dict set row ${v}min [format %g $lo]
                dict set row ${v}max [format %g $hi]
            } else {
                dict set row ${v}min -
                dict set row ${v}max -
            }
        }
        dict set row points [llength $pts]
        lappend rows $row
    }
    return [list $rows $notes]
}
proc fit::pelgrom_row {scope device corner temp q value} {
    set row [dict create scope $scope device $device corner $corner temp [fmt_temp $temp] \
        quantity $q c [format %.6g $value] eW 0 eL 0 eI 0 rms_pct - max_pct -]
    foreach k {Wmin Wmax Lmin Lmax Imin Imax points} { dict set row $k - }
    return $row
}

# ---------------------------------------------------------------------------
# Command line
proc fit::parse_args {argv} {
    variable devices
    variable corners
    set o [dict create jobs 2 corners {tt:27 sf:0 ss:0 ff:0 ff:100 ss:100 fs:100 sf:100} slope_corners {} \
        devices {nfet_01v8 pfet_01v8 pnp_05v5 xhigh_po} scope all \
        W {1 100} L {0.5 20} I {0.25 16} points 6 work build/sizing/fit sweeps ""]
    set Igiven 0
    if {[llength $argv] % 2} { error "options come in pairs: '$argv'" }
    foreach {k v} $argv {
        set name [string range $k 1 end]
        if {[string index $k 0] ne "-" || $name ni {out jobs corners slope_corners devices scope W L I points work sweeps}} {
            error "unknown option '$k'"
        }
        if {$name eq "I"} { set Igiven 1 }
        # '{1 100}' from a shell is a one-element list: take its element
        if {$name in {corners slope_corners devices W L I} && [llength $v] == 1} { set v [lindex $v 0] }
        dict set o $name $v
    }
    if {![dict exists $o out] || [dict get $o out] eq ""} { error "-out FILE is required" }
    foreach k {jobs points} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} { error "-$k must be a positive integer, got '$v'" }
    }
    if {[dict get $o points] < 2} { error "-points must be at least 2" }
    set jobs [dict get $o jobs]
    foreach key {corners slope_corners} {
        set cl {}
        foreach c [dict get $o $key] {
            if {![regexp {^([a-z]+):(-?[0-9.]+)$} $c -> cn t] || ![is_num $t]} {
                error "corner '$c' is not NAME:TEMP"
            }
            if {$cn ni $corners} { error "unknown corner '$cn' (known: $corners)" }
            if {$t < -55 || $t > 150} { error "corner temperature $t C is outside -55 .. 150" }
            lappend cl [list $cn [expr {double($t)}]]
        }
        dict set o $key $cl
    }
    if {![llength [dict get $o corners]]} { error "no corner given" }
    if {![llength [dict get $o devices]]} { error "no device given" }
    foreach d [dict get $o devices] {
        if {$d ni $devices} { error "unknown device '$d' (known: $devices)" }
    }
    set scope [dict get $o scope]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $scope]} { error "scope '$scope' is not 'all' or a transistor name" }
    if {$scope ne "all"} {
        set d [dict get $o devices]
        if {[llength $d] != 1 || [kind [lindex $d 0]] ne "mos"} {
            error "scope $scope refits one transistor: -devices must name one MOS type, got '$d'"
        }
    }
    foreach k {W L I} { dict set o $k [check_range $k [dict get $o $k]] }
    dict set o Ipnp [expr {$Igiven ? [dict get $o I] : $fit::pnp_I}]
    dict set o Lres $fit::res_L
    return $o
}

proc fit::main {argv} {
    variable res_widths
    set o [parse_args $argv]
    set scope [dict get $o scope]
    set devs [dict get $o devices]
    set n [dict get $o points]
    # Grids
    set mosgrid {}
    foreach W [logspace {*}[dict get $o W] $n] {
        foreach L [logspace {*}[dict get $o L] $n] {
            foreach I [logspace {*}[dict get $o I] $n] { lappend mosgrid [list $W $L $I] }
        }
    }
    set pnpgrid [logspace {*}[dict get $o Ipnp] [expr {max($n, 8)}]]
    set resgrid {}
    foreach W $res_widths {
        foreach L [logspace {*}[dict get $o Lres] 5] { lappend resgrid [list $W $L] }
    }
    set grids [dict create mos $mosgrid pnp $pnpgrid res $resgrid]
    # Runs: every device at -corners, the PNP and resistor at -slope_corners too
    set jobs {}
    foreach ct [dict get $o corners] {
        foreach d $devs { lappend jobs [list $d {*}$ct] }
    }
    foreach ct [dict get $o slope_corners] {
        foreach d $devs {
            if {[kind $d] ni {pnp res}} continue
            set j [list $d {*}$ct]
            if {$j ni $jobs} { lappend jobs $j }
        }
    }
    # Raw sweeps: read, or run ngspice
    set raw [dict create]
    set ngvers {}
    set sweeps [dict get $o sweeps]
    if {$sweeps ne ""} {
        if {![file isdirectory $sweeps]} { error "sweep folder '$sweeps' does not exist" }
        foreach j $jobs {
            lassign $j d corner temp
            lassign [read_sweep [file join $sweeps [sweep_name $d $corner $temp]] $d] meta rows
            dict set raw $d,$corner,$temp $rows
            if {[dict exists $meta ngspice]} { lappend ngvers [dict get $meta ngspice] }
        }
    } else {
        set work [file normalize [dict get $o work]]
        file mkdir $work
        set body [kit::write_xhigh_po [file join $work kc_res_xhigh_po.spice]]
        set exe [auto_execok ngspice]
        if {$exe eq ""} { error "ngspice is not on PATH" }
        catch {exec {*}$exe -v} vtext
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $vtext ngver]} { error "cannot read the ngspice version" }
        lappend ngvers $ngver
        set runs {}
        set meta [dict create]
        foreach j $jobs {
            lassign $j d corner temp
            set name ${d}_${corner}_[fmt_temp $temp]
            set head [kit::head $corner -body $body]
            regexp {^\* models: ([^\n]*)} $head -> models
            set kind [kind $d]
            set g [dict get $grids $kind]
            # Each noise analysis solves the whole deck, so the MOS grid
            # runs in parts of chunk points, a run folder each.
            set parts [expr {$kind eq "mos" ? [chunks $g $fit::chunk] : [list $g]}]
            set names {}
            set k 0
            foreach part $parts {
                set run [expr {[llength $parts] > 1 ? "${name}_part[incr k]" : $name}]
                set dir [file join $work $run]
                file delete -force $dir
                file mkdir $dir
                set f [open [file join $dir .spiceinit] w]
                puts -nonewline $f [kit::spiceinit]
                close $f
                switch -- $kind {
                    mos { set deck [deck_mos $d $head [fmt_temp $temp] $part] }
                    pnp { set deck [deck_pnp $head [fmt_temp $temp] $part] }
                    res { set deck [deck_res $head [fmt_temp $temp] $part] }
                }
                set f [open [file join $dir deck.sp] w]
                puts -nonewline $f $deck
                close $f
                lappend runs [list $run $dir]
                lappend names $run $part
            }
            dict set meta $name [list $d $corner $temp $models $names]
        }
        set outs [run_all $runs [dict get $o jobs]]
        dict for {name m} $meta {
            lassign $m d corner temp models names
            set rows {}
            foreach {run part} $names {
                lappend rows {*}[parse_run $d $part [dict get $outs $run] "ngspice run $run"]
            }
            write_sweep [file join $work [sweep_name $d $corner $temp]] $d $corner $temp $models $ngver $rows
            dict set raw $d,$corner,$temp $rows
        }
    }
    # Fits
    set table {}
    set notes {}
    set pel [pelgrom $devs [dict get $o W] [dict get $o L]]
    foreach j $jobs {
        lassign $j d corner temp
        lassign [fit_device $scope $d $corner $temp [dict get $raw $d,$corner,$temp] $o] rows nt
        lappend table {*}$rows
        lappend notes {*}$nt
        if {[dict exists $pel $d]} {
            dict for {q vn} [dict get $pel $d] {
                lappend table [pelgrom_row $scope $d $corner $temp $q [lindex $vn 0]]
            }
        }
    }
    # Output, through a temporary file
    set out [dict get $o out]
    set ngv [join [lsort -unique $ngvers] ", "]
    if {$ngv eq ""} { set ngv "not recorded in the sweep files" }
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1]
    set txt "# written by sizing/fit.tcl on $date UTC with $ngv: tclsh sizing/fit.tcl $argv\n"
    append txt "# sweeps: [expr {$sweeps ne {} ? "read from $sweeps" : "run by ngspice in [dict get $o work]"}];\
        models by benches/kit.tcl: the corrected res_xhigh_po body (card tc1, tc2 about 27 C, noisy=1), then the kit's section\
        of the corner, resistors and capacitors high at ss, low at ff, typical elsewhere\n"
    append txt "# fit: q = c * W^eW * L^eL * I^eI, least squares in log space; rms_pct/max_pct = relative error over the points\n"
    append txt "# units: W L um, I uA, gm gds gds_lo uS, gm_id 1/V, vgs vth V (magnitudes), cgg fF, sfl sth V^2/Hz,\
        veb V, dveb_dt dveb_dt_ptat V/K, rsh ohm/sq, sres V^2/Hz per kOhm, avt V*um, abeta ar fraction*um\n"
    append txt "# MOS: replica diode-connected at I (VDS = VGS), measured copy at the same VGS/VDS; op values of the measured copy;\
        sth = white drain-current PSD (smallest at >= 1 MHz of 1 kHz..1 THz) / gm^2, sfl = (PSD at 1 kHz - white) / gm^2;\
        cgg = total gate capacitance of the measured copy (BSIM4's cgg plus cgso, cgdo, cgbo); gds_lo = gds of a third copy at the same VGS with\
        |VDS| = 2/(gm/I) + 4 kT/q; vth fitted over W, L\n"
    append txt "# pnp_05v5: one W3p40L3p40 unit, base and collector at 0, emitter current I;\
        dveb_dt = -(VEB(T+[expr {$fit::temp_step/2}]) - VEB(T-[expr {$fit::temp_step/2}]))/$fit::temp_step K at the fixed current I;\
        dveb_dt_ptat the same with the current I (T/T0) R(T0)/R(T), R a corrected xhigh_po unit\
        (W [lindex $fit::ref_res 0] um, L [lindex $fit::ref_res 1] um) at the corner; I is the current at T0\n"
    append txt "# xhigh_po: rsh = R*W/L (effective, heads and width effects included), 0.1 V across, fitted as a monomial in W and L\
        over W = $res_widths um, L = [join [dict get $o Lres] ..] um; R = rsh*L/W;\
        sres = noise PSD at 1 kHz across an unbiased unit / R (4kT for a thermal resistor)\n"
    dict for {d qs} $pel {
        dict for {q vn} $qs { append txt "# pelgrom $d $q: [lindex $vn 1]\n" }
    }
    foreach nt $notes { append txt "# note: $nt\n" }
    append txt [join $fit::columns \t]\n
    foreach r $table {
        append txt [join [lmap k $fit::columns {dict get $r $k}] \t]\n
    }
    file mkdir [file dirname [file normalize $out]]
    set tmp $out.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $txt
    close $f
    file rename -force $tmp $out
    return [llength $table]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} n]} {
        puts stderr "sizing/fit.tcl: $n"
        exit 1
    }
    puts "sizing/fit.tcl: wrote $n rows to [lindex $argv [expr {[lsearch -exact $argv -out] + 1}]]"
    exit 0
}
