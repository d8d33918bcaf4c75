# ============================================================================
#  gp_corners.test -- the bandgap's program at its worst corners
# ============================================================================
#
# Each worst-corner group of sizing/gp.tcl held against a hand figure at
# one point, solved just past its limit, at the worse of two corners in
# both orders, and without one of its fit rows; the drawn PNP arrays. The
# hand figures read the made-up monomials typed out below, never the
# table or gp's procs; the small-signal gains come from sizing/core.tcl.
# Every program is solved at a fixed round's point (the start point of
# gp.tcl), one solver at a time.
package require tcltest
package require json
namespace import -force tcltest::*
source [file join $kt_root sizing gp.tcl]
source [file join $kt_root tests cases gp corner_rows.tcl]
set corners_dir [file join $kt_out gp_corners]
file mkdir $corners_dir

# ---------------------------------------------------------------------------
#  Constants
# ---------------------------------------------------------------------------

set corners_kq     8.617333262e-5     ;# k/q, V/K
set corners_charge 1.602176634e-19    ;# q, C
set corners_t0     300.15             ;# K, 27 C

# The start point of gp.tcl, typed out: the round's point and the values
# at which every figure is taken.
set corners_point {
    W_M  50    L_M  4     W_M3 55    W_P1 1     W_P2 1     W_P3 1     L_P2 1
    W_A1 100   L_A1 1     W_A3 10    L_A3 4     W_A5 10    L_A5 1     W_A6 10
    W_A7 10    L_A6 1     W_A8 2     I_Q  1.5   I_L  3.5   I_3  3.8   I_T  2
    I_2  2     I_B  0.5   R_1  0.037 R_ab 0.35  R_b  0.2   R_3  0.19  R_3b 0.16
    W_R  1.41  Cc   5     R_z  0.05
}

# Monomials of fits_made_up.tsv at tt, 27 C and those corner_rows.tcl
# makes up (gds_lo, cgg, sres): c eW eL eI. rsh in ohm per square.
set corners_made {
    nfet_01v8,gm            {12.5       0.3   -0.3   0.7}
    nfet_01v8,gm_id         {12.5       0.3   -0.3  -0.3}
    nfet_01v8,vgs           {0.6       -0.05   0.05  0.05}
    nfet_01v8,sfl           {1e-12     -1     -1     0}
    nfet_01v8,sth           {1e-15     -0.3    0.3  -0.7}
    nfet_01v8,gds_lo        {0.1        0     -0.9   1.0}
    nfet_01v8,cgg           {5.5        1      1     0}
    nfet_01v8,avt           {0.0035     0      0     0}
    nfet_01v8,abeta         {0.005      0      0     0}
    pfet_01v8,gm            {10.0       0.3   -0.3   0.7}
    pfet_01v8,gm_id         {10.0       0.3   -0.3  -0.3}
    pfet_01v8,vgs           {0.85      -0.05   0.05  0.05}
    pfet_01v8,sfl           {1e-12     -1     -1     0}
    pfet_01v8,sth           {1e-15     -0.3    0.3  -0.7}
    pfet_01v8,gds_lo        {0.06       0     -0.9   1.0}
    pfet_01v8,cgg           {5.5        1      1     0}
    pfet_01v8,avt           {0.0035     0      0     0}
    pfet_01v8,abeta         {0.005      0      0     0}
    pnp_05v5,veb            {0.68       0      0     0.038}
    pnp_05v5,dveb_dt_ptat   {0.00165    0      0    -0.05}
    xhigh_po,rsh            {2000       0      0     0}
    xhigh_po,sres           {1.6577e-17 0      0     0}
    xhigh_po,ar             {0.01       0      0     0}
}

# Corner rows whose c differs from the tt, 27 C copy: device quantity
# corner:temp c. rho = rsh / 2000 at each corner (rsh written with a
# point: test 14.1 shows why).
set corners_changes {
    xhigh_po  rsh           ff:100  1700.0
    xhigh_po  rsh           ff:0    2100.0
    xhigh_po  rsh           sf:0    2200.0
    xhigh_po  rsh           ss:0    2300.0
    xhigh_po  rsh           ss:100  1900.0
    xhigh_po  rsh           fs:100  1800.0
    xhigh_po  rsh           tt:50   1960.0
    xhigh_po  sres          ss:100  2.0607e-17
    pnp_05v5  veb           ff:100  0.52
    pnp_05v5  veb           sf:0    0.76
    pnp_05v5  veb           ss:0    0.77
    pnp_05v5  veb           ss:100  0.55
    pnp_05v5  veb           fs:100  0.53
    pnp_05v5  dveb_dt_ptat  tt:50   0.0016
    pfet_01v8 vgs           sf:0    0.95
    pfet_01v8 vgs           ss:0    0.97
    pfet_01v8 vgs           ss:100  0.8
    pfet_01v8 vgs           fs:100  0.78
    nfet_01v8 vgs           ss:0    0.72
    nfet_01v8 vgs           ss:100  0.55
    nfet_01v8 vgs           fs:100  0.5
    pfet_01v8 gm_id         sf:0    9
    pfet_01v8 gm_id         ss:0    9.5
    pfet_01v8 gm_id         ss:100  8
    pfet_01v8 gm_id         fs:100  8.5
    nfet_01v8 gm_id         sf:0    13
    nfet_01v8 gm_id         ss:0    11
    nfet_01v8 gm_id         ss:100  10.5
    nfet_01v8 gm_id         fs:100  14
    pfet_01v8 gds_lo        sf:0    0.09
    nfet_01v8 gds_lo        sf:0    0.13
    pfet_01v8 gm            sf:0    9
    pfet_01v8 gm            ff:0    11
    pfet_01v8 gm            ss:100  8.5
    nfet_01v8 gm            sf:0    14
    nfet_01v8 gm            ff:0    13.5
    nfet_01v8 gm            ss:100  11
    pfet_01v8 sfl           ss:100  2e-12
    pfet_01v8 sth           ss:100  1.2e-15
    nfet_01v8 sth           ss:100  1.3e-15
    pfet_01v8 cgg           ff:0    6.5
    pfet_01v8 cgg           ss:100  5
    nfet_01v8 cgg           ff:0    6
}

# The made-up table with every corner row, once for the file
set corners_base [fit::read_table [corner_rows::write \
    [file join $kt_root tests cases gp fits_made_up.tsv] [file join $corners_dir fits.tsv]]]
set corners_table $corners_base
foreach {device quantity ct c} $corners_changes {
    set corners_table [corner_rows::set_c $corners_table $device $quantity $ct $c]
}

# ---------------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------------

# Hand monomial of a fit at corner:temp ct; "-" for an absent W, L or I.
proc corners_fit {device quantity ct W L I} {
    global corners_made corners_changes
    lassign [dict get $corners_made $device,$quantity] c eW eL eI
    foreach {d q k x} $corners_changes {
        if {$d eq $device && $q eq $quantity && $k eq $ct} { set c $x }
    }
    foreach x [list $W $L $I] e [list $eW $eL $eI] {
        if {$e != 0} { set c [expr {$c * pow($x, $e)}] }
    }
    return $c
}
# rsh at ct over rsh at tt, 27 C
proc corners_rho {ct} {
    expr {[corners_fit xhigh_po rsh $ct - - -] / 2000.0}
}
# Kelvin of corner:temp ct
proc corners_kelvin {ct} {
    expr {[lindex [split $ct :] 1] + 273.15}
}
# The PNP's current at ct: I_Q T / T0 / rho
proc corners_iq {ct I_Q} {
    global corners_t0
    expr {$I_Q * [corners_kelvin $ct] / $corners_t0 / [corners_rho $ct]}
}
# Exact leg current at ct: iq + VEB(iq) / (rho R_ab), R_ab = T0 S / I_Q
# from the ptat and tc conditions, S the law's slope at tt, t_tc C.
proc corners_leg {ct I_Q {t_tc 50}} {
    global corners_t0
    set S [corners_fit pnp_05v5 dveb_dt_ptat tt:$t_tc - - [corners_iq tt:$t_tc $I_Q]]
    set R_ab [expr {$corners_t0 * $S / $I_Q}]
    set iq [corners_iq $ct $I_Q]
    expr {$iq + [corners_fit pnp_05v5 veb $ct - - $iq] / ([corners_rho $ct] * $R_ab)}
}
# The fitted leg current at ct (gp's monomial, within 0.3 % of
# corners_leg at the point: tests 1.x) over I_L; after a gp::build
proc corners_scale {ct v} {
    expr {[posy::eval [dict get [gp::at $ct] il] $v] / [dict get $v I_L]}
}
# Saturation margin: 2 / (gm/I) + 4 kT/q
proc corners_vsat {device ct W L I} {
    global corners_kq
    expr {2.0 / [corners_fit $device gm_id $ct $W $L $I] + 4 * $corners_kq * [corners_kelvin $ct]}
}
# Gain from the OTA's offset to VREF (core::gains, re = R1 / D)
proc corners_gains {v D {rho 1}} {
    dict with v {
        return [core::gains [expr {$rho * $R_1}] [expr {$rho * $R_1 / $D}] [expr {$rho * $R_ab}] \
            [expr {$rho * $R_b}] [expr {$rho * $R_3b}] [expr {double($W_M3) / $W_M}]]
    }
}
proc corners_near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}
# The named constraint of a program
proc corners_constraint {prob name} {
    foreach c [dict get $prob constraints] {
        if {[dict get $c name] eq $name} { return $c }
    }
    error "no constraint $name"
}
# Its lhs and rhs at the point
proc corners_sides {prob name v} {
    set c [corners_constraint $prob $name]
    list [posy::eval [dict get $c lhs] $v] [posy::eval [dict get $c rhs] $v]
}
# Names of the terms of dict got that differ from dict want by more than rel
proc corners_off {got want rel v} {
    set off {}
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} { return [list keys [dict keys $got]] }
    dict for {k p} $got {
        set x [posy::eval $p $v]
        if {![corners_near $x [dict get $want $k] $rel]} {
            lappend off $k [format %.6g $x] [format %.6g [dict get $want $k]]
        }
    }
    return $off
}
proc corners_sum {d} {
    set s 0.0
    foreach x [dict values $d] { set s [expr {$s + $x}] }
    return $s
}

# Solve a program (one solver at a time); the answer as a dict, or
# {status {no answer: ...}} where solve.py gave none.
proc corners_solve {prob name} {
    global kt_root corners_dir
    set problem [file join $corners_dir $name.json]
    set result [file join $corners_dir $name.result.json]
    file delete $result
    set f [open $problem w]; puts $f [gp::json $prob]; close $f
    if {[catch {exec [file join $kt_root build venv bin python] \
            [file join $kt_root sizing solve.py] $problem $result 2>@1} out] || ![file exists $result]} {
        regsub {\n?child process exited abnormally$} $out "" out
        return [dict create status "no answer: [lindex [split [string trim $out] \n] end]"]
    }
    set f [open $result]; set answer [json::json2dict [read $f]]; close $f
    return $answer
}
proc corners_ratio {answer name} {
    dict get $answer constraints $name ratio
}
# {name ratio} of the constraint matching a pattern with the largest lhs/rhs
proc corners_worst {answer pattern} {
    set best {"" 0}
    dict for {n c} [dict get $answer constraints] {
        if {[string match $pattern $n] && [dict get $c ratio] > [lindex $best 1]} {
            set best [list $n [dict get $c ratio]]
        }
    }
    return $best
}
# "binds" when the worst constraint of a pattern is at its limit, else
# the status or the ratio
proc corners_binds {answer pattern} {
    if {[dict get $answer status] eq "infeasible"} { return infeasible }
    if {[dict get $answer status] ne "optimal"} { return [dict get $answer status] }
    lassign [corners_worst $answer $pattern] n r
    expr {$r >= 0.999 ? "binds" : "$n at $r"}
}

# ---------------------------------------------------------------------------
#  Hand figures at one point
# ---------------------------------------------------------------------------

test gp_corners-1.1 {the fitted leg current at each corner lies within 0.5 % of the exact figure by hand} -body {
    set v $corners_point
    gp::build $corners_table [gp::params {}] area $v
    # ff, 100 C: rho = 1700 / 2000 = 0.85; iq = 1.5 x 373.15 / 300.15 / 0.85 = 2.19390 uA;
    # iq(tt 50) = 1.5 x 323.15 / 300.15 / 0.98 = 1.64790 uA,
    # S = 1.6 mV/K x 1.64790^-0.05 = 1.56054 mV/K, R_ab = 300.15 S / 1.5 = 0.31226 MOhm;
    # leg = 2.19390 + 0.52 x 2.19390^0.038 / (0.85 x 0.31226) = 2.19390 + 2.01851 = 4.21241 uA.
    set off {}
    foreach ct {tt:27 ff:100 ff:0 sf:0 ss:0 ss:100 fs:100 sf:100} {
        set fitted [posy::eval [dict get [gp::at $ct] il] $v]
        if {![corners_near $fitted [corners_leg $ct 1.5] 0.005]} { lappend off $ct }
    }
    list $off [format %.5f [corners_leg ff:100 1.5]]
} -result {{} 4.21241}

test gp_corners-1.2 {supply at ff, 100 C: (2 I_L + I_3 + I_T + I_2 + I_B) x leg(ff 100) / I_L, 18.414 uA with rho 0.85} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    # (7 + 3.8 + 2 + 2 + 0.5) x 4.21241 / 3.5 = 18.414 uA with the exact leg
    set hand [expr {(2 * 3.5 + 3.8 + 2 + 2 + 0.5) * [corners_scale ff:100 $v]}]
    set gp [posy::eval [gp::x_supply ff:100] $v]
    lassign [corners_sides $prob supply_ff_100 $v] lhs rhs
    list [corners_near $gp $hand 1e-6] [corners_near [expr {$lhs / $rhs * 20}] $hand 1e-6] \
        [corners_near $hand 18.414 0.005]
} -result {1 1 1}

# Headroom: every side of each constraint at the point
proc corners_headroom {ota ct side} {
    global corners_table corners_point
    set v $corners_point
    set prob [gp::build $corners_table [gp::params [list ota=$ota]] area $v]
    set out {}
    foreach {n lhs rhs about} [gp::x_headroom $ct $side] {
        lappend out $n [list [posy::eval $lhs $v] [posy::eval $rhs $v]]
        lassign [corners_sides $prob hr_${n}_[string map {: _} $ct] $v] l r
        if {![corners_near $l [posy::eval $lhs $v] 1e-12] || ![corners_near $r [posy::eval $rhs $v] 1e-12]} {
            error "hr_${n} in the program differs from gp::x_headroom"
        }
    }
    return $out
}
proc corners_sides_off {got want} {
    set off {}
    if {[dict keys $got] ne [dict keys $want]} { return [list keys [dict keys $got]] }
    dict for {n sides} $got {
        foreach x $sides y [dict get $want $n] {
            if {![corners_near $x $y 1e-6]} { lappend off $n [format %.6g $x] [format %.6g $y] }
        }
    }
    return $off
}
# Hand parts at ct (after a gp::build): s = leg(ct) / I_L scales every
# OTA and mirror current
proc corners_hand_parts {ct} {
    global corners_point
    set v $corners_point
    set s [corners_scale $ct $v]
    dict with v {
        set iq [corners_iq $ct $I_Q]
        set veb [corners_fit pnp_05v5 veb $ct - - $iq]
        set tap [expr {$R_b / $R_ab * $veb}]
        set pair [expr {$I_T / 2 * $s}]
        set tail [expr {$I_T * $s}]
        set stage [expr {$I_2 * $s}]
        set leg [expr {$I_L * $s}]
        set out [expr {$I_3 * $s}]
        set rho [corners_rho $ct]
        set top [expr {$out * $rho * $R_3}]
    }
    return [list s $s iq $iq veb $veb tap $tap pair $pair tail $tail stage $stage leg $leg out $out rho $rho top $top]
}

test gp_corners-2.1 {headroom upper at sf, 0 C, PMOS pair: tap + VSG_A1 + Vsat_A5, VSG_M1 + Vsat_A6, VEB + Vsat_M1, I_3 R_3 + Vsat_M3 against 1.3 V} -body {
    set got [corners_headroom pmos sf:0 upper]
    set h [corners_hand_parts sf:0]
    dict with h {}
    dict with corners_point {}
    # rho 1.1, iq = 1.5 x 273.15 / 300.15 / 1.1 = 1.24097 uA, VEB = 0.76 x 1.24097^0.038 = 0.76626 V,
    # tap = 0.2 / 0.35 x 0.76626 = 0.43786 V; VSG_A1 = 0.95 x 100^-0.05 x 1^0.05 x (I_T/2 s)^0.05;
    # Vsat = 2 / (gm/I) + 4 x 23.538 mV at 273.15 K.
    set want [list \
        in     [list [expr {$tap + [corners_fit pfet_01v8 vgs sf:0 $W_A1 $L_A1 $pair] \
                              + [corners_vsat pfet_01v8 sf:0 $W_A5 $L_A5 $tail]}] 1.3] \
        out    [list [expr {[corners_fit pfet_01v8 vgs sf:0 $W_M $L_M $leg] \
                              + [corners_vsat nfet_01v8 sf:0 $W_A6 $L_A6 $stage]}] 1.3] \
        mirror [list [expr {$veb + [corners_vsat pfet_01v8 sf:0 $W_M $L_M $leg]}] 1.3] \
        m3     [list [expr {$top + [corners_vsat pfet_01v8 sf:0 $W_M3 $L_M $out]}] 1.3]]
    list [corners_sides_off $got $want] [format %.5f $tap]
} -result {{} 0.43786}

test gp_corners-2.2 {headroom upper at ss, 0 C, NMOS pair: tap + VSG_A3 + Vsat_A1 against VDD + VGS_A1 (condensed, equal at the point), VSG_M1 + Vsat_A7} -body {
    set got [corners_headroom nmos ss:0 upper]
    set h [corners_hand_parts ss:0]
    dict with h {}
    dict with corners_point {}
    # rho 1.15, iq = 1.5 x 273.15 / 300.15 / 1.15 = 1.18702 uA, VEB = 0.77 x 1.18702^0.038 = 0.77503 V,
    # tap = 0.2 / 0.35 x 0.77503 = 0.44288 V.
    set want [list \
        in     [list [expr {$tap + [corners_fit pfet_01v8 vgs ss:0 $W_A3 $L_A3 $pair] \
                              + [corners_vsat nfet_01v8 ss:0 $W_A1 $L_A1 $pair]}] \
                     [expr {1.3 + [corners_fit nfet_01v8 vgs ss:0 $W_A1 $L_A1 $pair]}]] \
        out    [list [expr {[corners_fit pfet_01v8 vgs ss:0 $W_M $L_M $leg] \
                              + [corners_vsat nfet_01v8 ss:0 $W_A7 $L_A5 $stage]}] 1.3] \
        mirror [list [expr {$veb + [corners_vsat pfet_01v8 ss:0 $W_M $L_M $leg]}] 1.3] \
        m3     [list [expr {$top + [corners_vsat pfet_01v8 ss:0 $W_M3 $L_M $out]}] 1.3]]
    list [corners_sides_off $got $want] [format %.5f $tap]
} -result {{} 0.44288}

test gp_corners-2.3 {headroom lower at fs, 100 C, PMOS pair: VGS_A3 + Vsat_A1 against tap + VSG_A1 (condensed), Vsat_A7 against VSG_M1} -body {
    set got [corners_headroom pmos fs:100 lower]
    set h [corners_hand_parts fs:100]
    dict with h {}
    dict with corners_point {}
    # rho 0.9, iq = 1.5 x 373.15 / 300.15 / 0.9 = 2.07202 uA, VEB = 0.53 x 2.07202^0.038 = 0.54488 V,
    # tap = 0.2 / 0.35 x 0.54488 = 0.31136 V; Vsat with 4 x 32.156 mV at 373.15 K.
    set want [list \
        in    [list [expr {[corners_fit nfet_01v8 vgs fs:100 $W_A3 $L_A3 $pair] \
                             + [corners_vsat pfet_01v8 fs:100 $W_A1 $L_A1 $pair]}] \
                    [expr {$tap + [corners_fit pfet_01v8 vgs fs:100 $W_A1 $L_A1 $pair]}]] \
        swing [list [corners_vsat pfet_01v8 fs:100 $W_A7 $L_A5 $stage] \
                    [corners_fit pfet_01v8 vgs fs:100 $W_M $L_M $leg]]]
    list [corners_sides_off $got $want] [format %.5f $tap]
} -result {{} 0.31136}

test gp_corners-2.4 {headroom lower at ss, 100 C, NMOS pair: VGS_A1 + Vsat_A5 against tap, Vsat_A6 against VSG_M1} -body {
    set got [corners_headroom nmos ss:100 lower]
    set h [corners_hand_parts ss:100]
    dict with h {}
    dict with corners_point {}
    # rho 0.95, iq = 1.5 x 373.15 / 300.15 / 0.95 = 1.96297 uA, VEB = 0.55 x 1.96297^0.038 = 0.56428 V,
    # tap = 0.2 / 0.35 x 0.56428 = 0.32244 V.
    set want [list \
        in    [list [expr {[corners_fit nfet_01v8 vgs ss:100 $W_A1 $L_A1 $pair] \
                             + [corners_vsat nfet_01v8 ss:100 $W_A5 $L_A5 $tail]}] $tap] \
        swing [list [corners_vsat pfet_01v8 ss:100 $W_A6 $L_A6 $stage] \
                    [corners_fit pfet_01v8 vgs ss:100 $W_M $L_M $leg]]]
    list [corners_sides_off $got $want] [format %.5f $tap]
} -result {{} 0.32244}

test gp_corners-3.1 {line at sf, 0 C: gain_os (vdd_max - vdd_min) (gds_A2 + gds_A4)(gds_A6 + gds_A7) / (gm_A1 gm_A6), sf rows} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set D [expr {log(8)}]
    set h [corners_hand_parts sf:0]
    dict with h {}
    dict with v {}
    # re = 0.037 / ln 8 = 0.017793 MOhm, G3 = 1 / re + 1 / 0.35 = 59.058 uS,
    # G4 = 1 / (0.037 + re) + 1 / 0.35 = 21.108 uS, K = G4 / (G3 - G4) = 0.55618;
    # os = (55 / 50) 0.16 K G3 / (0.2 / 0.35) = 10.117
    set os [dict get [corners_gains $v $D] os]
    set gds [expr {([corners_fit pfet_01v8 gds_lo sf:0 $W_A1 $L_A1 $pair] + [corners_fit nfet_01v8 gds_lo sf:0 $W_A3 $L_A3 $pair])
                 * ([corners_fit nfet_01v8 gds_lo sf:0 $W_A6 $L_A6 $stage] + [corners_fit pfet_01v8 gds_lo sf:0 $W_A7 $L_A5 $stage])}]
    set gm [expr {[corners_fit pfet_01v8 gm sf:0 $W_A1 $L_A1 $pair] * [corners_fit nfet_01v8 gm sf:0 $W_A6 $L_A6 $stage]}]
    set hand [expr {$os * (1.8 - 1.3) * $gds / $gm}]
    lassign [corners_sides $prob line_sf_0 $v] lhs rhs
    list [corners_near [posy::eval [gp::x_line sf:0] $v] $hand 1e-6] \
        [corners_near [expr {$lhs / $rhs * 0.001}] $hand 1e-6] [format %.4g $os]
} -result {1 1 10.12}

test gp_corners-4.1 {tc at t_tc = 50 C: R_ab (k/q) ln 8 against R_1 x 1.6 mV/K x iq(tt 50)^-0.05, rho_tc 0.98} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    # lhs = 0.35 x 8.617333e-5 x 2.0794415 = 6.2717e-5 V/K x MOhm;
    # iq(tt 50) = 1.5 x 323.15 / 300.15 / 0.98 = 1.64790 uA,
    # rhs = 0.037 x 0.0016 x 1.64790^-0.05 = 5.7740e-5.
    set lhs [expr {0.35 * $corners_kq * log(8)}]
    set rhs [expr {0.037 * 0.0016 * pow(1.5 * 323.15 / 300.15 / 0.98, -0.05)}]
    lassign [corners_sides $prob tc $v] l r
    list [corners_near $l $lhs 1e-6] [corners_near $r $rhs 1e-6] [format %.5g $lhs] [format %.5g $rhs]
} -result {1 1 6.2717e-05 5.774e-05}

test gp_corners-4.2 {tc at t_tc = 0 C reads the rows at tt, 0 C, not those at 50 C} -body {
    set v $corners_point
    set table [corner_rows::set_c $corners_table pnp_05v5 dveb_dt_ptat tt:0 0.0017]
    set table [corner_rows::set_c $table xhigh_po rsh tt:0 2100.0]
    set prob [gp::build $table [gp::params {t_tc=0}] area $v]
    # iq(tt 0) = 1.5 x 273.15 / 300.15 / 1.05 = 1.30009 uA;
    # rhs = 0.037 x 0.0017 x 1.30009^-0.05 = 6.29e-5 x 0.98696 = 6.2080e-5
    set rhs [expr {0.037 * 0.0017 * pow(1.5 * 273.15 / 300.15 / 1.05, -0.05)}]
    lassign [corners_sides $prob tc $v] l r
    list [corners_near $r $rhs 1e-6] [format %.5g $rhs]
} -result {1 6.208e-05}

# Noise at a corner, each term by hand from core::gains with every
# resistor times rho (re = rho R1 / D): a current's gain is an i_ gain
# (MOhm), a voltage's a v_ gain; thermal noise sres (per kOhm) x R.
proc corners_hand_noise {ct ota} {
    global corners_point corners_charge
    set v $corners_point
    set D [expr {log(8)}]
    set h [corners_hand_parts $ct]
    dict with h {}
    dict with v {}
    set G [corners_gains $v $D $rho]
    set alpha [expr {($R_ab - $R_b) / $R_ab}]
    set sres [expr {[corners_fit xhigh_po sres $ct - - -] * 1e3}]
    if {$ota eq "pmos"} { lassign {pfet_01v8 nfet_01v8} in load } else { lassign {nfet_01v8 pfet_01v8} in load }
    foreach {name device W L I} [list A1 $in $W_A1 $L_A1 $pair A3 $load $W_A3 $L_A3 $pair \
            M1 pfet_01v8 $W_M $L_M $leg M3 pfet_01v8 $W_M3 $L_M $out] {
        set svg($name) [expr {[corners_fit $device sfl $ct $W $L $I] + [corners_fit $device sth $ct $W $L $I]}]
        set gm($name) [corners_fit $device gm $ct $W $L $I]
    }
    set shot [expr {2 * $corners_charge * $iq * 1e-6}]
    set re [expr {$rho * $R_1 / $D}]
    set t [dict create]
    dict set t ota [expr {pow([dict get $G os], 2) * 2 * ($svg(A1) + pow($gm(A3) / $gm(A1), 2) * $svg(A3))}]
    dict set t M1  [expr {pow([dict get $G i_m1] * $gm(M1), 2) * $svg(M1)}]
    dict set t M2  [expr {pow([dict get $G i_m2] * $gm(M1), 2) * $svg(M1)}]
    dict set t M3  [expr {pow([dict get $G i_m3] * $gm(M3), 2) * $svg(M3)}]
    # shot noise in A^2/Hz, gains in MOhm: x 1e12
    dict set t Q1  [expr {pow([dict get $G i_q1], 2) * $shot * 1e12}]
    dict set t Q2  [expr {pow([dict get $G v_q2] * $re, 2) * $shot * 1e12}]
    dict set t R1  [expr {pow([dict get $G v_r1], 2) * $sres * $rho * $R_1}]
    dict set t Ra  [expr {pow([dict get $G v_ra], 2) * $sres * $rho * $alpha * $R_ab}]
    dict set t Rb  [expr {pow([dict get $G v_rb], 2) * $sres * $rho * $R_b}]
    dict set t Rc  [expr {pow([dict get $G v_rc], 2) * $sres * $rho * $alpha * $R_ab}]
    dict set t Rd  [expr {pow([dict get $G v_rd], 2) * $sres * $rho * $R_b}]
    dict set t R3b [expr {pow([dict get $G v_r3b], 2) * $sres * $rho * $R_3b}]
    return $t
}

test gp_corners-5.1 {noise at ss, 100 C, PMOS pair: each term against core::gains x its source, rho 0.95, sres at 100 C} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set hand [corners_hand_noise ss:100 pmos]
    lassign [corners_sides $prob noise_ss_100 $v] lhs rhs
    list [corners_off [gp::x_noise ss:100] $hand 1e-6 $v] \
        [corners_near [expr {$lhs / $rhs * 1.5e-6 ** 2}] [corners_sum $hand] 1e-6]
} -result {{} 1}

test gp_corners-5.2 {noise at sf, 0 C, NMOS pair: each term against core::gains x its source, rho 1.1} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {ota=nmos}] area $v]
    set hand [corners_hand_noise sf:0 nmos]
    lassign [corners_sides $prob noise_sf_0 $v] lhs rhs
    list [corners_off [gp::x_noise sf:0] $hand 1e-6 $v] \
        [corners_near [expr {$lhs / $rhs * 1.5e-6 ** 2}] [corners_sum $hand] 1e-6]
} -result {{} 1}

# Mismatch at tt, 27 C: a current's relative sigma^2 (A_VT gm/I)^2 + A_beta^2
# over W L times its gain x I (i_m1 I_L = K VREF as I_3 R3b = VREF); a
# resistor's A_R^2 rsh / (W_R^2 R) times (its voltage x its gain)^2.
test gp_corners-6.1 {sigma of VREF at tt, 27 C: each mismatch term against core::gains x its sigma} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set D [expr {log(8)}]
    dict with v {}
    set G [corners_gains $v $D]
    set alpha [expr {($R_ab - $R_b) / $R_ab}]
    set beta [expr {$R_b / $R_ab}]
    set g [expr {double($W_M3) / $W_M * $R_3b}]
    set vref 0.6
    set vt [expr {$corners_kq * $corners_t0}]
    set veb [corners_fit pnp_05v5 veb tt:27 - - $I_Q]
    # one resistor: 0.01^2 x 2000e-6 / (1.41^2 R) fraction^2
    set sr [expr {0.01 ** 2 * 2000e-6 / $W_R ** 2}]
    # the pair and the load each sqrt(2) A (two devices)
    set avt2 [expr {2 * 0.0035 ** 2}]
    set ab2 [expr {2 * 0.005 ** 2}]
    set gmid_A1 [corners_fit pfet_01v8 gm_id tt:27 $W_A1 $L_A1 [expr {$I_T / 2.0}]]
    set ratio [expr {[corners_fit nfet_01v8 gm tt:27 $W_A3 $L_A3 [expr {$I_T / 2.0}]] \
        / [corners_fit pfet_01v8 gm tt:27 $W_A1 $L_A1 [expr {$I_T / 2.0}]]}]
    set vos2 [expr {($avt2 + $ab2 / $gmid_A1 ** 2) / ($W_A1 * $L_A1)
                    + ($ratio ** 2 * $avt2 + $ab2 / $gmid_A1 ** 2) / ($W_A3 * $L_A3)}]
    set t [dict create]
    dict set t ota [expr {[dict get $G os] ** 2 * $vos2}]
    foreach {m gain W I} [list M1 i_m1 $W_M $I_L M2 i_m2 $W_M $I_L M3 i_m3 $W_M3 $I_3] {
        set s2 [expr {([corners_fit pfet_01v8 gm_id tt:27 $W $L_M $I] * 0.0035) ** 2 + 0.005 ** 2}]
        set scale [expr {$m eq "M3" ? $vref / $R_3b : $vref / $g}]
        dict set t $m [expr {([dict get $G $gain] * $scale) ** 2 * $s2 / ($W * $L_M)}]
    }
    foreach {r gain V R} [list Ra v_ra [expr {$alpha * $veb}] [expr {$alpha * $R_ab}] \
            Rb v_rb [expr {$beta * $veb}] $R_b Rc v_rc [expr {$alpha * $veb}] [expr {$alpha * $R_ab}] \
            Rd v_rd [expr {$beta * $veb}] $R_b R1 v_r1 [expr {$vt * $D}] $R_1 R3b v_r3b $vref $R_3b] {
        dict set t $r [expr {([dict get $G $gain] * $V) ** 2 * $sr / $R}]
    }
    # one PNP unit's Is: Vt x 0.0021606; Q2's N = 8 units average it
    set sv [expr {$vt * 0.0021606}]
    dict set t Q1 [expr {([dict get $G v_q1] * $sv) ** 2}]
    dict set t Q2 [expr {([dict get $G v_q2] * $sv) ** 2 / 8}]
    lassign [corners_sides $prob sigma_vref $v] lhs rhs
    list [corners_off [gp::x_sigma] $t 1e-6 $v] [corners_near [expr {$lhs / $rhs * 0.0065 ** 2}] [corners_sum $t] 1e-6]
} -result {{} 1}

# Phase lost at a corner: f_u = gm_A1 gm_M1 beta rho R1 / (Cc camimc(c) /
# camimc(tt)); f_u (C_x C_gb / Cc' + C_x + C_gb) / gm_A6, f_u rho R_z C_x,
# f_u rho (kappa R1 (1 + 2 / ln 8) + alpha R_ab) C_A1, f_u C_A3 / gm_A3,
# kappa 0.885961 at R1 37 kOhm, R_ab 350 kOhm (gp_corners-7.3).
test gp_corners-7.1 {phase lost at ff, 0 C, PMOS pair: p2, nulling, tap and mirror terms with ff rows, rho 1.05 and ff MiM} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set h [corners_hand_parts ff:0]
    dict with h {}
    dict with v {}
    set alpha [expr {($R_ab - $R_b) / $R_ab}]
    set cc [expr {$Cc * [kit::camimc ff] / [kit::camimc tt]}]
    set wu [expr {[corners_fit pfet_01v8 gm ff:0 $W_A1 $L_A1 $pair] * [corners_fit pfet_01v8 gm ff:0 $W_M $L_M $leg]
                  * $R_b / $R_ab * $rho * $R_1 / $cc * [core::loop_factor $R_1 $R_ab [expr {log(8)}]]}]
    # gate bus: 6.5 fF/um^2 x (2 x 50 x 4 + 55 x 4) um^2 = 4.030 pF
    set cgb [expr {6.5e-3 * (2 * $W_M * $L_M + $W_M3 * $L_M)}]
    # A6's gate: 6 fF/um^2 x 10 um^2 = 0.06 pF
    set cx [expr {6.0e-3 * $W_A6 * $L_A6}]
    set gm6 [corners_fit nfet_01v8 gm ff:0 $W_A6 $L_A6 $stage]
    set want [dict create \
        p2      [expr {$wu * ($cx * $cgb / $cc + $cx + $cgb) / $gm6}] \
        nulling [expr {$wu * $R_z * $rho * $cx}] \
        tap     [expr {$wu * $rho * ($R_1 * 0.885961 * (1 + 2 / log(8)) + $alpha * $R_ab) * 6.5e-3 * $W_A1 * $L_A1}] \
        mirror  [expr {$wu * 6.0e-3 * $W_A3 * $L_A3 / [corners_fit nfet_01v8 gm ff:0 $W_A3 $L_A3 $pair]}]]
    lassign [corners_sides $prob pm_ff_0 $v] lhs rhs
    list [corners_off [gp::x_pm ff:0] $want 1e-6 $v] [corners_near [expr {$lhs / $rhs * 0.52}] [corners_sum $want] 1e-6] \
        [format %.4f [posy::eval [gp::x_cgb ff:0] $v]]
} -result {{} 1 4.0300}

# kappa by hand at R1 37 kOhm, R_ab 350 kOhm, D = ln 8: re = 17.794 kOhm,
# re || R_ab = 16.932, (R1 + re) || R_ab = 47.376, over 37 x 1.961797
test gp_corners-7.3 {core_share by hand, near 1 for a large R_ab, and refused for a zero R1} -body {
    list [format %.6f [gp::core_share 0.037 0.35 [expr {log(8)}]]] \
        [format %.4f [gp::core_share 0.037 1e6 [expr {log(8)}]]] \
        [catch {gp::core_share 0 0.35 2} e] $e
} -result {0.885961 1.0000 1 {gp: core_share needs positive R1, R_ab and D}}

# R_z' gm_A6 at ff, 0 C, held between null_lo 1.1 and null_hi 1.7
test gp_corners-7.2 {nulling bounds at ff, 0 C, PMOS pair: R_z rho gm_A6 from the ff row, on both sides} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set h [corners_hand_parts ff:0]
    dict with h {}
    dict with v {}
    set x [expr {$R_z * $rho * [corners_fit nfet_01v8 gm ff:0 $W_A6 $L_A6 $stage]}]
    lassign [corners_sides $prob null_lo_ff_0 $v] lo_l lo_r
    lassign [corners_sides $prob null_hi_ff_0 $v] hi_l hi_r
    list [corners_near [posy::eval [gp::x_null ff:0] $v] $x 1e-6] [corners_near $lo_l 1.1 1e-9] [corners_near $lo_r $x 1e-6] \
        [corners_near $hi_l $x 1e-6] [corners_near $hi_r 1.7 1e-9]
} -result {1 1 1 1 1}

test gp_corners-8.1 {start-up at ss, 100 C: 5 fF/um^2 x gate area x 1.2 V / 100 us against 0.5 I_2 at ss, 100 C} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    # 5e-3 pF/um^2 x 620 um^2 = 3.1 pF; x 1.2 V / 100 us = 0.0372 uA;
    # the start-up current 0.5 I_2 follows the leg current to ss, 100 C
    lassign [corners_sides $prob startup_ss_100 $v] lhs rhs
    set want [expr {0.5 * [dict get $v I_2] * [gp::leg_value ss:100 [dict get $v I_Q] [dict get $v W_R]] / [dict get $v I_L]}]
    list [format %.6f $lhs] [corners_near $rhs $want 5e-3]
} -result {0.037200 1}

# Area: the transistors' W L, each resistor's R W_R^2 / rsh, the drawn
# array and Cc over the MiM's camimc at tt.
proc corners_area_drawn {array} {
    global kt_root
    set f [open [file join $kt_root sizing pnp_arrays.tsv]]
    foreach line [split [read $f] \n] {
        set cells [split $line \t]
        if {[lindex $cells 0] eq $array} { close $f; return [lindex $cells 6] }
    }
    close $f
    error "no array $array"
}
proc corners_area_rest {v} {
    dict with v {
        # 2 x 200 + 220 + 4 + 1 + 1 + 2 x 100 + 2 x 40 + 10 + 10 + 10 + 2 = 938 um^2 of gate
        set gates [expr {2 * $W_M * $L_M + $W_M3 * $L_M + $W_P1 * $L_M + $W_P2 * $L_P2 + $W_P3 * $L_P2
            + 2 * $W_A1 * $L_A1 + 2 * $W_A3 * $L_A3 + $W_A5 * $L_A5 + $W_A6 * $L_A6 + $W_A7 * $L_A5 + $W_A8 * $L_A5}]
        # 1.41^2 x (0.7 + 0.037 + 0.19 + 0.05) MOhm / 2000e-6 MOhm = 971.2 um^2, R_z included
        set resistors [expr {$W_R ** 2 * (2 * $R_ab + $R_1 + $R_3 + $R_z) / 2000e-6}]
        set mim [expr {$Cc * 1e-12 / [kit::camimc tt]}]
    }
    expr {$gates + $resistors + $mim}
}
test gp_corners-9.1 {area at the point: 938 um^2 of gate + 971.2 um^2 of resistor + the 3x3 array + Cc / camimc} -body {
    set v $corners_point
    set prob [gp::build $corners_table [gp::params {}] area $v]
    set hand [expr {[corners_area_rest $v] + [corners_area_drawn 3x3]}]
    lassign [corners_sides $prob area $v] lhs rhs
    list [corners_near [posy::eval [gp::x_area] $v] $hand 1e-6] [corners_near [expr {$lhs / $rhs * 40000}] $hand 1e-6]
} -result {1 1}

# ---------------------------------------------------------------------------
#  Just past the limit
# ---------------------------------------------------------------------------

# Loose limits: at the least area no group below binds but supply,
# headroom and stability (Cc shrinks until the phase binds). Whether a
# program here is solved at the first attempt or on the retry is a matter
# of rounding, which differs between hosts: with its constraints and terms
# shuffled, the loose program was retried in 6 of 32 orders. So no case
# asks which; an answer is good to the retry's tolerance (1e-6) at worst.
#
# The loose answer is one point of a face of equal area along which noise,
# line, sigma and the slewing time can move, and where on it the solver
# stops is again a matter of rounding. A limit set inside such a figure
# binds only where it cuts below the whole face: 0.1 % inside, the
# slewing time's did not bind in 3 of 24 orders; 10 % inside, the least
# lhs/rhs of each group over 24 orders was 0.99992 or more, against the
# 0.999 that "binds" asks for. Those limits sit 10 % inside.
#
# A limit set below a least figure must make the program infeasible, which
# the solver proves less surely the closer it lies: 0.1 % below the least
# noise it gave no answer in 15 of 32 orders, 1 % below it proved the
# program infeasible in all 48 tried. Those limits sit 1 % below.
set corners_loose {i_max=40 noise_max=1e-5 line_max=0.01 sigma_max=0.05 pm_loss=1 t_slew=1000 a_max=1e5}
proc corners_loose_answer {} {
    global corners_loose_cached corners_base corners_loose corners_point
    if {![info exists corners_loose_cached]} {
        set corners_loose_cached [corners_solve \
            [gp::build $corners_base [gp::params $corners_loose] area $corners_point] loose]
    }
    return $corners_loose_cached
}
# The program at the loose limits with one setting changed
proc corners_loose_build {setting {objective area}} {
    global corners_base corners_loose corners_point
    set settings [lsearch -all -inline -not -glob $corners_loose [lindex [split $setting =] 0]=*]
    gp::build $corners_base [gp::params [list {*}$settings $setting]] $objective $corners_point
}
proc corners_past {name setting {objective area}} {
    corners_solve [corners_loose_build $setting $objective] $name
}
# The least of a posynomial over the program (its objective replaced,
# scaled to near 1 for the solver); {status least}
proc corners_least {prob p scale name} {
    dict set prob objective [posy::scale $p $scale]
    set answer [corners_solve $prob $name]
    if {[dict get $answer status] ne "optimal"} { return [list [dict get $answer status] ""] }
    list optimal [expr {[dict get $answer objective] / $scale}]
}

# The largest lhs/rhs of these groups was 0.16 (noise at ss, 100 C).
test gp_corners-10.1 {at the loose limits the least area is optimal and none of noise, line, sigma, start-up, area binds} -body {
    set a [corners_loose_answer]
    set binding {}
    foreach p {noise_* line_* sigma_vref startup_*_* area} {
        lassign [corners_worst $a $p] n r
        if {$r >= 0.999} { lappend binding $n }
    }
    list [dict get $a status] $binding
} -result {optimal {}}

test gp_corners-10.2 {noise_max at 0.9 of the loose figure: a noise constraint binds or the program is infeasible} -body {
    lassign [corners_worst [corners_loose_answer] noise_*] n r
    # the limit is noise_max^2: the figure is 1e-5 sqrt(ratio)
    set F [expr {1e-5 * sqrt($r)}]
    corners_binds [corners_past noise [format noise_max=%.9g [expr {0.9 * $F}]]] noise_*
} -result binds

test gp_corners-10.3 {line_max at 0.9 of the loose figure: a line constraint binds or infeasible} -body {
    lassign [corners_worst [corners_loose_answer] line_*] n r
    corners_binds [corners_past line [format line_max=%.9g [expr {0.9 * 0.01 * $r}]]] line_*
} -result binds

test gp_corners-10.4 {sigma_max at 0.9 of the loose figure: sigma_vref binds or infeasible} -body {
    set r [corners_ratio [corners_loose_answer] sigma_vref]
    corners_binds [corners_past sigma [format sigma_max=%.9g [expr {0.9 * 0.05 * sqrt($r)}]]] sigma_vref
} -result binds

# The slewing time at the loose answer: t_slew x ratio(startup)
test gp_corners-10.5 {t_slew at 0.9 of the slewing time: a start-up constraint binds or infeasible} -body {
    set a [corners_loose_answer]
    lassign [corners_worst $a startup_*_*] n r
    set F [expr {1000 * $r}]
    corners_binds [corners_past slew [format t_slew=%.9g [expr {0.9 * $F}]]] startup_*_*
} -result binds

test gp_corners-10.6 {a_max 1 % below the least area (the loose answer) is infeasible} -body {
    set a [corners_loose_answer]
    set F [dict get $a objective]
    list [corners_near [expr {1e5 * [corners_ratio $a area]}] $F 1e-6] \
        [dict get [corners_past area [format a_max=%.9g [expr {0.99 * $F}]]] status]
} -result {1 infeasible}

# Cc shrinks until the phase binds at the least area, so the figure is
# the least phase lost at ff, 100 C, the worst corner of this table
test gp_corners-10.7 {pm_loss 1 % below the least phase lost at ff, 100 C is infeasible; 1 % above it binds} -body {
    set prob [corners_loose_build pm_loss=1]
    lassign [corners_least $prob [gp::sum_terms [gp::x_pm ff:100]] 1 pm_least] status F
    set below [corners_past pm_below [format pm_loss=%.9g [expr {0.99 * $F}]]]
    set above [corners_past pm_above [format pm_loss=%.9g [expr {1.01 * $F}]]]
    list $status [dict get $below status] [corners_binds $above pm_ff_100]
} -result {optimal infeasible binds}

# The least VDD: each upper headroom constraint (a PMOS pair's have the
# constant VDD on the right) against a variable VDD, which is minimised
test gp_corners-10.8 {vdd_min 1 % below the least VDD of the upper headroom is infeasible} -body {
    set prob [corners_loose_build vdd_min=1.3]
    set cons {}
    foreach c [dict get $prob constraints] {
        if {[regexp {^hr_(in|out|mirror|m3)_(sf|ss)_0$} [dict get $c name]]} {
            dict set c rhs [posy::var VDD]
        }
        lappend cons $c
    }
    dict set prob constraints $cons
    dict set prob variables VDD "V: supply of the upper headroom"
    lassign [corners_least $prob [posy::var VDD] 1 vdd_least] status F
    set below [corners_past vdd_below [format vdd_min=%.9g [expr {0.99 * $F}]]]
    list $status [expr {$F < 1.3}] [dict get $below status]
} -result {optimal 1 infeasible}

test gp_corners-10.9 {i_max 1 % below the least supply current (objective supply) is infeasible} -body {
    set least [corners_past supply_least i_max=40 supply]
    set F [dict get $least objective]
    set answer [corners_past supply [format i_max=%.9g [expr {0.99 * $F}]]]
    list [dict get $least status] [expr {[corners_ratio $least supply_ff_100] < 0.999}] [dict get $answer status]
} -result {optimal 1 infeasible}

# noise^2 in V^2/Hz is near 1e-12: scaled by 1e12 for the solver. At
# 0.1 % below the least noise Clarabel fails without an answer; 1 % below
# it finds the program infeasible.
test gp_corners-10.10 {noise_max 1 % below the least noise at ss, 100 C (the program minimising it) is infeasible} -body {
    set prob [corners_loose_build noise_max=1e-5]
    lassign [corners_least $prob [gp::sum_terms [gp::x_noise ss:100]] 1e12 noise_least] status F
    set answer [corners_past noise_below [format noise_max=%.9g [expr {0.99 * sqrt($F)}]]]
    list $status [dict get $answer status]
} -result {optimal infeasible}

# ---------------------------------------------------------------------------
#  The worse of two corners
# ---------------------------------------------------------------------------

# Solve at the default (tight) limits on the made-up table with one row changed
proc corners_tight {name device quantity ct c} {
    global corners_base corners_point
    set table [corner_rows::set_c $corners_base $device $quantity $ct $c]
    corners_solve [gp::build $table [gp::params {}] area $corners_point] $name
}
# {larger binds}: 1 when the worse corner's lhs/rhs exceeds the
# better one's, 1 when it is at its limit
proc corners_order {answer worse better} {
    if {[dict get $answer status] ne "optimal"} { return [dict get $answer status] }
    set a [corners_ratio $answer $worse]
    set b [corners_ratio $answer $better]
    list [expr {$a > $b}] [expr {$a >= 0.999}]
}

test gp_corners-11.1 {headroom: VSG 0.95 V at sf, 0 C (0.85 V at ss): hr_in at sf is the larger and binds} -body {
    corners_order [corners_tight hr_sf pfet_01v8 vgs sf:0 0.95] hr_in_sf_0 hr_in_ss_0
} -result {1 1}
test gp_corners-11.2 {headroom: VSG 0.95 V at ss, 0 C (0.85 V at sf): hr_in at ss is the larger and binds} -body {
    corners_order [corners_tight hr_ss pfet_01v8 vgs ss:0 0.95] hr_in_ss_0 hr_in_sf_0
} -result {1 1}
test gp_corners-11.3 {noise: resistor noise x 3 at sf, 0 C: noise at sf is the larger and binds} -body {
    corners_order [corners_tight noise_sf xhigh_po sres sf:0 [expr {3 * 1.6577e-17}]] noise_sf_0 noise_ss_100
} -result {1 1}
test gp_corners-11.4 {noise: resistor noise x 3 at ss, 100 C: noise at ss is the larger and binds} -body {
    corners_order [corners_tight noise_ss xhigh_po sres ss:100 [expr {3 * 1.6577e-17}]] noise_ss_100 noise_sf_0
} -result {1 1}
test gp_corners-11.5 {stability: PMOS cgg x 3 at ff, 0 C: the phase lost at ff, 0 C is the larger and binds} -body {
    corners_order [corners_tight pm_ff pfet_01v8 cgg ff:0 16.5] pm_ff_0 pm_ss_100
} -result {1 1}
test gp_corners-11.6 {stability: PMOS cgg x 3 at ss, 100 C: the phase lost at ss, 100 C is the larger and binds} -body {
    corners_order [corners_tight pm_ss pfet_01v8 cgg ss:100 16.5] pm_ss_100 pm_ff_0
} -result {1 1}

# ---------------------------------------------------------------------------
#  A missing or garbled fit row
# ---------------------------------------------------------------------------

set corners_rows {
    pfet_01v8 vgs           sf:0
    nfet_01v8 gm_id         fs:100
    pfet_01v8 gds_lo        ss:0
    nfet_01v8 cgg           ff:0
    pfet_01v8 sfl           ss:100
    pnp_05v5  veb           ff:100
    pnp_05v5  dveb_dt_ptat  tt:50
    xhigh_po  rsh           ff:100
    xhigh_po  sres          sf:0
}
set corners_n 0
foreach {device quantity ct} $corners_rows {
    incr corners_n
    lassign [split $ct :] corner temp
    test gp_corners-12.$corners_n "without the row $device $quantity at $corner $temp C, corner_fits fails naming it and build fails" -body {
        set table [corner_rows::drop $corners_table $device $quantity $ct]
        set a [catch {gp::corner_fits $table} e]
        set b [catch {gp::build $table [gp::params {}] area $corners_point} e2]
        list $a [string match "*needs the fit row $device $quantity at $corner $temp C*" $e] $b
    } -result {1 1 1}
}
test gp_corners-12.10 {a row whose temperature is garbled (10 for 100) is missing to corner_fits, named} -body {
    set table {}
    foreach r $corners_table {
        if {[dict get $r device] eq "pnp_05v5" && [dict get $r quantity] eq "veb"
                && [dict get $r corner] eq "ss" && [dict get $r temp] == 100} { dict set r temp 10 }
        lappend table $r
    }
    list [catch {gp::corner_fits $table} e] $e
} -result {1 {gp: the program needs the fit row pnp_05v5 veb at ss 100 C, which the table lacks}}

# ---------------------------------------------------------------------------
#  The drawn PNP arrays
# ---------------------------------------------------------------------------

test gp_corners-13.1 {D of the arrays 3x3, 5x5, 7x7 is ln 8, ln 24, ln 48} -body {
    lmap {array N} {3x3 8 5x5 24 7x7 48} {
        set prob [gp::build $corners_table [gp::params [list array=$array]] area $corners_point]
        corners_near [dict get $prob D] [expr {log($N)}] 1e-12
    }
} -result {1 1 1}
test gp_corners-13.2 {area less its hand figure without the array is the drawn area of sizing/pnp_arrays.tsv} -body {
    set v $corners_point
    lmap array {3x3 5x5 7x7} {
        gp::build $corners_table [gp::params [list array=$array]] area $v
        set rest [corners_area_rest $v]
        expr {abs([posy::eval [gp::x_area] $v] - $rest - [corners_area_drawn $array]) < 1e-9 * $rest}
    }
} -result {1 1 1}
test gp_corners-13.3 {an unknown array fails naming it} -body {
    gp::params {array=4x4}
} -returnCodes error -match glob -result {*unknown array '4x4'*}
test gp_corners-13.4 {an unknown OTA input type fails naming it} -body {
    gp::params {ota=cmos}
} -returnCodes error -match glob -result {*unknown OTA input 'cmos'*}

# ---------------------------------------------------------------------------
#  Numbers as a table writes them
# ---------------------------------------------------------------------------

# fit.tcl writes c with %.6g, so a whole sheet resistance has no point;
# rho is a ratio of two such c, which must not divide as integers.
test gp_corners-14.1 {rsh written 1700 at ff, 100 C gives the supply that 1700.0 gives} -body {
    set v $corners_point
    set whole [corner_rows::set_c $corners_table xhigh_po rsh ff:100 1700]
    gp::build $whole [gp::params {}] area $v
    set a [posy::eval [gp::x_supply ff:100] $v]
    gp::build $corners_table [gp::params {}] area $v
    set b [posy::eval [gp::x_supply ff:100] $v]
    corners_near $a $b 1e-9
} -result 1
test gp_corners-14.2 {rsh written 2100 at ff, 0 C gives the leg current that 2100.0 gives (rho 1.05, not 1)} -body {
    set v $corners_point
    set whole [corner_rows::set_c $corners_table xhigh_po rsh ff:0 2100]
    gp::build $whole [gp::params {}] area $v
    set a [posy::eval [dict get [gp::at ff:0] il] $v]
    gp::build $corners_table [gp::params {}] area $v
    set b [posy::eval [dict get [gp::at ff:0] il] $v]
    list [corners_near $a $b 1e-9] [corners_near $b [corners_leg ff:0 1.5] 0.005]
} -result {1 1}
