# ============================================================================
#  gp.tcl -- geometric program of kc_bandgap at its worst corners
# ============================================================================
#
#   tclsh sizing/gp.tcl -fits FITS.tsv -out PROBLEM.json ?-objective area|supply|offset?
#                       ?-set NAME=VALUE ...?
#
# Units: W, L um; I uA; R MOhm (uA x MOhm = V); gm, gds uS; V V; T K;
# C pF; area um^2; noise V^2/Hz; A_VT V um and A_beta, A_R fraction um,
# each for one device.

package require Tcl 8.6
namespace eval gp {
    variable dir [file dirname [file normalize [info script]]]
    variable k_q 8.617333262e-5
    variable q_e 1.602176634e-19
    variable defaults {
        vref        0.6      {V: VREF at the divider tap, 600 mV nominal}
        vdd_min     1.3      {V: least supply (row vdd_min), where every headroom constraint holds}
        vdd_max     1.8      {V: nominal supply, the upper end of line regulation}
        i_max       20       {uA: supply current at ff, low R, 100 C (row idd)}
        a_max       40000    {um^2: transistors, resistors, the PNP array and Cc}
        vrefos_max  0.005    {V: sigma of VREF from the OTA's input offset alone}
        sigma_max   0.0065   {V: sigma of VREF, root-sum-square of every mismatch term}
        sigma_r     0.01     {fraction: sigma of each resistor from mismatch (thesis constraint 3)}
        sigma_is    0.0021606 {fraction: sigma of one PNP unit's Is (the card's mismatch section: 0.01662 x 0.13)}
        av_margin   316.23   {V/V: 50 dB, the OTA gain over R3b/Rb (thesis constraint 7)}
        line_max    0.001    {V: VREF(vdd_max) - VREF(vdd_min)}
        noise_max   1.5e-6   {V/rtHz: output noise at 1 kHz (row noise)}
        pm_loss     0.52     {rad: phase lost beyond the dominant pole (PM 60 deg)}
        null_lo     1.1      {R_z gm_A6 at least, at every stability corner}
        null_hi     1.7      {R_z gm_A6 at most, at every stability corner (R falls 23 % from 0 to 100 C while gm_A6 stays)}
        t_slew      100      {us: time in which start-up slews the gate bus}
        v_slew      1.2      {V: gate-bus swing that start-up must slew}
        su_ratio    0.5      {start-up current over the OTA's second-stage current I_2}
        t_tc        50       {C: temperature of the first-order TC condition}
        w_min       1        {um: least transistor width (thesis constraint 1)}
        w_max       4000     {um: greatest transistor width (fitted as fingers of at most 100 um)}
        l_min       0.5      {um: least transistor length (thesis constraint 1)}
        l_max       20       {um: greatest transistor length, that of the first fits (the kit's bins have gaps above)}
        wr_min      0.35     {um: least res_xhigh_po width}
        wr_max      5.73     {um: greatest res_xhigh_po width}
        i_ota_min   1        {uA: floor of the OTA's tail and second-stage currents}
        i_bias_min  0.25     {uA: floor of the OTA's bias current}
        array       3x3      {PNP array drawn: 3x3 (N 8), 5x5 (N 24) or 7x7 (N 48)}
        ota         pmos     {OTA input pair: pmos or nmos}
    }
    variable objectives {area supply offset}
    variable alpha_min 0.01
    # Layout counts fixed by sizing/quantise.tcl (empty: the continuous
    # program). Keys R1 Rab Rb R3 R3b (resistor units), M Mthree (mirror
    # units of M1 = M2 and of M3), w_r (resistor width), iq0 (the I_Q
    # about which the leg current is fitted), and the bands tc_band,
    # vref_band (fractions), drain_band (V) with veb0 (VEB1 there, V).
    variable counts {}
    # Constraint groups, in the order they are built. Equalities and the
    # core group are never relaxed when a cause of infeasibility is sought.
    variable groups {core temperature ota supply headroom line noise mismatch stability startup area}
    variable nominal {tt 27}
    # Corners of each group
    variable corners_of {
        supply     {ff:100}
        headroom   {sf:0 ss:0}
        lowroom    {ss:100 fs:100}
        line       {sf:0 ss:0 ff:100}
        noise      {ss:100 sf:0 sf:100}
        stability  {ff:0 ff:100 ss:0 ss:100}
        startup    {tt:27 ff:0 ff:100 ss:0 ss:100}
    }
    variable fit_corners {tt:27 sf:0 ss:0 ff:0 ff:100 ss:100 fs:100 sf:100}
    variable slope_corners {}
    foreach c {tt ss ff sf fs} {
        foreach t {0 27 50 100} { lappend slope_corners $c:$t }
    }
    # Fit rows that the program reads, by quantity
    variable corner_needs [list \
        gm           {nfet_01v8 pfet_01v8} $fit_corners \
        gm_id        {nfet_01v8 pfet_01v8} $fit_corners \
        vgs          {nfet_01v8 pfet_01v8} $fit_corners \
        gds          {nfet_01v8 pfet_01v8} {tt:27 sf:0 ss:0 ff:100} \
        gds_lo       {nfet_01v8 pfet_01v8} {tt:27 sf:0 ss:0 ff:100} \
        cgg          {nfet_01v8 pfet_01v8} {tt:27 ff:0 ff:100 ss:0 ss:100} \
        sfl          {nfet_01v8 pfet_01v8} {tt:27 ss:100 sf:0 sf:100} \
        sth          {nfet_01v8 pfet_01v8} {tt:27 ss:100 sf:0 sf:100} \
        veb          pnp_05v5              $slope_corners \
        dveb_dt      pnp_05v5              $slope_corners \
        dveb_dt_ptat pnp_05v5              $slope_corners \
        rsh          xhigh_po              $slope_corners \
        sres         xhigh_po              $slope_corners]
    # Start point of the first round (condensed constraints, alpha)
    variable start {
        W_M 50 L_M 4 W_M3 55 W_P1 1 W_P2 1 W_P3 1 L_P2 1 W_A1 100 L_A1 1 W_A3 10 L_A3 4
        W_A5 10 L_A5 1 W_A6 10 W_A7 10 L_A6 1 W_A8 2 I_Q 1.5 I_L 3.5 I_3 3.8 I_T 2 I_2 2
        I_B 0.5 R_1 0.037 R_ab 0.35 R_b 0.2 R_3 0.19 R_3b 0.16 W_R 1.41 Cc 5 R_z 0.05
    }
    variable about {
        W_M  {um: width of M1 and M2, the core mirror}
        L_M  {um: length of M1, M2, M3 and P1 (thesis constraint 5)}
        W_M3 {um: width of M3, the output mirror}
        W_P1 {um: start-up, width of P1}
        W_P2 {um: start-up, width of P2}
        W_P3 {um: start-up, width of P3}
        L_P2 {um: start-up, length of P2 and P3 (thesis constraint 5)}
        W_A1 {um: OTA input pair A1, A2, width}
        L_A1 {um: OTA input pair, length}
        W_A3 {um: OTA load mirror A3, A4, width}
        L_A3 {um: OTA load mirror, length (thesis constraint 5)}
        W_A5 {um: OTA tail A5, width}
        L_A5 {um: length of A5, A7, A8 (thesis constraint 5)}
        W_A6 {um: OTA second stage A6, width}
        L_A6 {um: OTA second stage A6, length}
        W_A7 {um: OTA second-stage current source A7, width}
        W_A8 {um: OTA bias diode A8, width}
        I_Q  {uA: emitter current of Q1 (one unit) and of Q2 (N units)}
        I_L  {uA: current of each core leg, M1 and M2}
        I_3  {uA: current of M3 into the output divider}
        I_T  {uA: OTA tail current}
        I_2  {uA: OTA second-stage current}
        I_B  {uA: OTA bias current}
        R_1  {MOhm: R1, in series with Q2}
        R_ab {MOhm: Ra + Rb = Rc + Rd, each divider across the PNPs}
        R_b  {MOhm: Rb = Rd, the lower part of each divider (the OTA's taps)}
        R_3  {MOhm: R3 = R3a + R3b, the output divider}
        R_3b {MOhm: R3b, from VREF to VSS}
        W_R  {um: width of every resistor (thesis constraint 6)}
        Cc   {pF: Miller capacitor (MiM)}
        R_z  {MOhm: nulling resistor in series with Cc}
    }
}

source [file join $gp::dir posy.tcl]
source [file join $gp::dir fit.tcl]
source [file join $gp::dir core.tcl]
source [file join $gp::dir arrays.tcl]

# ---- parameters --------------------------------------------------------------

# Parameters: the defaults with NAME=VALUE settings applied. An unknown
# name, a non-number or a non-positive value is an error.
proc gp::params {settings} {
    variable defaults
    set p [dict create]
    foreach {k v about} $defaults { dict set p $k $v }
    foreach s $settings {
        if {![regexp {^([a-z_0-9]+)=(.*)$} $s -> k v]} {
            error "gp: a setting is NAME=VALUE, got '$s'"
        }
        if {![dict exists $p $k]} {
            error "gp: unknown parameter '$k' (known: [join [dict keys $p] {, }])"
        }
        switch -- $k {
            array { if {$v ni {3x3 5x5 7x7}} { error "gp: unknown array '$v' (known: 3x3, 5x5, 7x7)" } }
            ota   { if {$v ni {pmos nmos}} { error "gp: unknown OTA input '$v' (known: pmos, nmos)" } }
            t_tc  { if {![string is double -strict $v]} { error "gp: $k must be a number, got '$v'" } }
            default {
                if {![string is double -strict $v]} {
                    error "gp: $k must be a number, got '$v'"
                } elseif {!($v > 0)} {
                    error "gp: $k must be positive, got '$v'"
                }
            }
        }
        dict set p $k $v
    }
    foreach {lo hi} {wr_min wr_max vdd_min vdd_max} {
        if {[dict get $p $lo] >= [dict get $p $hi]} {
            error "gp: $lo ([dict get $p $lo]) must lie below $hi ([dict get $p $hi])"
        }
    }
    return $p
}

# ---- the drawn PNP arrays ------------------------------------------------------

# The drawn arrays (sizing/pnp_arrays.tsv, written by sizing/pnp_area.tcl
# from the cells): array -> {rows cols N width height area}.
proc gp::arrays {{path ""}} {
    variable dir
    if {$path eq ""} { set path [file join $dir pnp_arrays.tsv] }
    set out [dict create]
    foreach r [pnp_arrays::rows $path] {
        dict set out [dict get $r array] [dict create rows [dict get $r rows] cols [dict get $r cols] \
            N [dict get $r N] width [dict get $r width_um] height [dict get $r height_um] area [dict get $r area_um2]]
    }
    return $out
}

# ---- transistors ---------------------------------------------------------------

# The transistor table for an OTA input type: name device W L I. Every
# current is a copy of the core's leg current (the OTA's bias too), so at
# a corner each scales as I_L does.
proc gp::table {ota} {
    set p pfet_01v8
    set n nfet_01v8
    if {$ota eq "nmos"} { lassign [list $n $p] in out } else { lassign [list $p $n] in out }
    return [list \
        M1 $p   W_M  L_M  I_L \
        M2 $p   W_M  L_M  I_L \
        M3 $p   W_M3 L_M  I_3 \
        P1 $p   W_P1 L_M  - \
        P2 $n   W_P2 L_P2 - \
        P3 $n   W_P3 L_P2 - \
        A1 $in  W_A1 L_A1 I_T/2 \
        A2 $in  W_A1 L_A1 I_T/2 \
        A3 $out W_A3 L_A3 I_T/2 \
        A4 $out W_A3 L_A3 I_T/2 \
        A5 $in  W_A5 L_A5 I_T \
        A6 $out W_A6 L_A6 I_2 \
        A7 $in  W_A7 L_A5 I_2 \
        A8 $in  W_A8 L_A5 I_B]
}
set gp::transistors [gp::table pmos]

# ---- the fit table -------------------------------------------------------------

# Take a fit table (as fit::read_table gives it) for the procs below, with
# an index by scope, device, corner, temperature and quantity.
proc gp::use_table {table} {
    variable fits $table
    variable index [dict create]
    foreach r $table {
        set k [list [dict get $r scope] [dict get $r device] [dict get $r corner] \
            [expr {double([dict get $r temp])}] [dict get $r quantity]]
        if {![dict exists $index $k]} { dict set index $k $r }
    }
}
# The row of a quantity, the scope's own first, then "all" (as fit::lookup).
proc gp::row {scope device corner temp quantity} {
    variable index
    foreach s [expr {$scope eq "all" ? {all} : [list $scope all]}] {
        set k [list $s $device $corner [expr {double($temp)}] $quantity]
        if {[dict exists $index $k]} { return [dict get $index $k] }
    }
    error "no fit for $device $quantity at $corner $temp C in scope '$scope' or 'all'"
}

# ---- expressions -------------------------------------------------------------

proc gp::v {name} { return [posy::var $name] }

proc gp::iexpr {s} {
    if {$s eq "-"} { return "" }
    if {[regexp {^(I_[A-Z0-9]+)/2$} $s -> n]} { return [posy::scale [posy::var $n] 0.5] }
    return [posy::var $s]
}

# The fitted monomial of 'quantity' at corner:temp 'ct' for scope and
# device, at W, L, I (posynomials, "" where absent); records the use.
proc gp::fitted {quantity scope device W L I {ct tt:27}} {
    variable uses
    lassign [split $ct :] corner temp
    set row [gp::row $scope $device $corner $temp $quantity]
    set m [posy::const [dict get $row c]]
    foreach {var expr} [list eW $W eL $L eI $I] {
        set e [dict get $row $var]
        if {$e == 0} continue
        if {$expr eq ""} {
            error "gp: the fit of $quantity for $device needs [string index $var 1], which $scope does not have"
        }
        set m [posy::mul $m [posy::pow $expr $e]]
    }
    lappend uses [list $scope $device $quantity [dict get $row scope] $W $L $I $ct]
    return $m
}

# Quantity of transistor t at corner ct, its current scaled to that corner.
proc gp::tq {quantity t {ct tt:27}} {
    variable transistors
    foreach {n dev w l i} $transistors {
        if {$n ne $t} continue
        set I [gp::iexpr $i]
        if {$I ne "" && $ct ne "tt:27"} { set I [posy::mul $I [dict get [gp::at $ct] scale]] }
        return [gp::fitted $quantity [gp::scope_of $t] $dev [gp::v $w] [gp::v $l] $I $ct]
    }
    error "gp: unknown transistor '$t'"
}
proc gp::scope_of {t} {
    variable transistors
    foreach {n dev w l i} $transistors {
        if {$n eq $t} { set key [list $dev $w $l $i] }
    }
    if {![info exists key]} { error "gp: unknown transistor '$t'" }
    foreach {n dev w l i} $transistors {
        if {[list $dev $w $l $i] eq $key} { return $n }
    }
}
proc gp::device_of {t} {
    variable transistors
    foreach {n dev w l i} $transistors { if {$n eq $t} { return $dev } }
    error "gp: unknown transistor '$t'"
}

# Saturation margin of transistor t at corner ct: 2/(gm/I) + 4 kT/q.
proc gp::vsat {t ct} {
    variable k_q
    lassign [split $ct :] c T
    return [posy::add [posy::scale [posy::pow [gp::tq gm_id $t $ct] -1] 2] \
        [posy::const [expr {4 * $k_q * ($T + 273.15)}]]]
}

# Noise of transistor t at corner ct, referred to its gate (V^2/Hz).
proc gp::svg {t ct} {
    return [posy::add [gp::tq sfl $t $ct] [gp::tq sth $t $ct]]
}

# A constant of the fit table (Pelgrom coefficients) at tt, 27 C.
proc gp::coeff {quantity device} {
    return [dict get [gp::row all $device tt 27 $quantity] c]
}

# The fit rows of the program (corner_needs), as a dict
# {quantity device corner temp} -> row; a missing row stops with its name.
proc gp::corner_fits {table} {
    variable corner_needs
    set out [dict create]
    foreach {q devices cts} $corner_needs {
        foreach d $devices {
            foreach ct $cts {
                lassign [split $ct :] corner temp
                if {[catch {fit::lookup $table all $d $corner $temp $q} row]} {
                    error "gp: the program needs the fit row $d $q at $corner $temp C, which the table lacks"
                }
                dict set out [list $q $d $corner $temp] $row
            }
        }
    }
    return $out
}

# Sheet resistance of res_xhigh_po at corner:temp in MOhm per square, a
# monomial in W_R; a length exponent above 0.02 in size is an error.
proc gp::rsh {W_R {ct tt:27}} {
    lassign [split $ct :] c T
    set row [gp::row all xhigh_po $c $T rsh]
    if {abs([dict get $row eL]) > 0.02} {
        error "gp: the sheet resistance's length exponent [dict get $row eL] at $ct is too large to leave out"
    }
    set m [posy::const [expr {[dict get $row c] * 1e-6}]]
    if {[dict get $row eW] != 0} { set m [posy::mul $m [posy::pow $W_R [dict get $row eW]]] }
    return $m
}

# Thermal noise of res_xhigh_po at corner:temp, V^2/Hz per kOhm (a
# constant: W and L exponents above 0.02 in size are an error).
proc gp::sres {ct} {
    lassign [split $ct :] c T
    set row [gp::row all xhigh_po $c $T sres]
    foreach e {eW eL eI} {
        if {abs([dict get $row $e]) > 0.02} { error "gp: the resistor noise's $e at $ct is too large to leave out" }
    }
    return [dict get $row c]
}

# ---- the core at a corner ------------------------------------------------------

# Numeric fits of the PNP and the resistor at a point.
proc gp::num {quantity device ct W I} {
    lassign [split $ct :] c T
    set row [gp::row all $device $c $T $quantity]
    return [fit::eval $row $W 1 $I]
}

# |dVEB/dT| of one PNP unit at t_tc along the core's bias law, for the
# program's I_Q and W_R at tt, 27 C: the unit is fed I_Q (T/T0) / rho_tc.
proc gp::slope_tc {IQ WR} {
    variable params
    set ttc [dict get $params t_tc]
    set rho_tc [expr {double([gp::num rsh xhigh_po tt:$ttc $WR -]) / [gp::num rsh xhigh_po tt:27 $WR -]}]
    return [gp::num dveb_dt_ptat pnp_05v5 tt:$ttc - [expr {$IQ * ($ttc + 273.15) / 300.15 / $rho_tc}]]
}

# Leg current I_L at corner ct as a function of I_Q and W_R (the program's
# values at tt, 27 C), numerically: the core's current goes as T / R(T),
# so I_Q' = I_Q (T / T0) / rho with rho = rsh(ct) / rsh(tt, 27), and the
# divider R_ab = T0 S / I_Q (from the ptat and tc conditions, S the slope
# along the law at t_tc) carries VEB(I_Q') / (rho R_ab).
proc gp::leg_value {ct IQ WR} {
    variable params
    lassign [split $ct :] c T
    set T0 300.15
    set rho [expr {double([gp::num rsh xhigh_po $ct $WR -]) / [gp::num rsh xhigh_po tt:27 $WR -]}]
    set iq [expr {$IQ * ($T + 273.15) / $T0 / $rho}]
    set Rab [expr {$T0 * [gp::slope_tc $IQ $WR] / $IQ}]
    # Counts fixed: R_ab = (n_ab / n_1) R_1, R_1 from the ptat condition
    variable counts
    if {[dict size $counts]} {
        variable k_q
        variable D
        set Rab [expr {double([dict get $counts Rab]) / [dict get $counts R1] * $k_q * $T0 * $D / $IQ}]
    }
    return [expr {$iq + [gp::num veb pnp_05v5 $ct - $iq] / ($rho * $Rab)}]
}

# The leg current at a corner as a monomial c I_Q^a W_R^b, fitted by
# fit::monomial over the PNP's range at tt, 27 C and the resistor's widths;
# returns {c a b rms_pct max_pct Imin Imax}.
proc gp::leg_fit {ct} {
    variable params
    variable leg_cache
    set rv [gp::row all pnp_05v5 tt 27 veb]
    set rs [gp::row all pnp_05v5 tt 27 dveb_dt_ptat]
    # The fit reads only these rows and parameters: a cache of the last ones
    lassign [split $ct :] c T
    set ttc [dict get $params t_tc]
    variable counts
    set key [list $ct $ttc [dict get $params wr_min] [dict get $params wr_max] $counts $rv $rs \
        [gp::row all pnp_05v5 $c $T veb] [gp::row all pnp_05v5 tt $ttc dveb_dt_ptat] \
        [gp::row all xhigh_po $c $T rsh] [gp::row all xhigh_po tt $ttc rsh] \
        [gp::row all xhigh_po tt 27 rsh]]
    if {[info exists leg_cache] && [dict exists $leg_cache $key]} { return [dict get $leg_cache $key] }
    if {![info exists leg_cache] || [dict size $leg_cache] > 200} { set leg_cache [dict create] }
    set lo [expr {max([dict get $rv Imin], [dict get $rs Imin])}]
    set hi [expr {min([dict get $rv Imax], [dict get $rs Imax])}]
    if {!($hi > $lo)} { error "gp: the PNP fits of veb and dveb_dt_ptat share no current range" }
    set wlo [dict get $params wr_min]
    set whi [dict get $params wr_max]
    # Counts fixed: one width, and I_Q near the point the counts were chosen at
    if {[dict size $counts]} {
        set w [dict get $counts w_r]
        set wlo [expr {$w * 0.98}]
        set whi [expr {$w * 1.02}]
        set lo [expr {max($lo, 0.5 * [dict get $counts iq0])}]
        set hi [expr {min($hi, 2.0 * [dict get $counts iq0])}]
        if {!($hi > $lo)} { error "gp: I_Q [dict get $counts iq0] lies outside the PNP fits' range" }
    }
    set pts {}
    foreach i [fit::logspace $lo $hi 11] {
        foreach w [fit::logspace $wlo $whi 5] {
            lappend pts [list [gp::leg_value $ct $i $w] $w - $i]
        }
    }
    lassign [fit::monomial $pts {W I}] c eW eL eI rms mx
    dict set leg_cache $key [list $c $eI $eW $rms $mx $lo $hi]
    return [dict get $leg_cache $key]
}

# The core at corner ct (cached for one build): rho (R at ct over R at
# tt, 27 C), iq (I_Q there), il (I_L there), scale (il / I_L), veb (VEB of
# Q1 there), T (K).
proc gp::at {ct} {
    variable ctx
    variable exprs
    if {[dict exists $ctx $ct]} { return [dict get $ctx $ct] }
    lassign [split $ct :] c T
    set W_R [gp::v W_R]
    set I_Q [gp::v I_Q]
    set rho [posy::div [gp::rsh $W_R $ct] [gp::rsh $W_R tt:27]]
    set iq [posy::scale [posy::div $I_Q $rho] [expr {($T + 273.15) / 300.15}]]
    lassign [gp::leg_fit $ct] lc la lb rms mx lo hi
    set il [posy::mono $lc [list I_Q $la W_R $lb]]
    dict set exprs leg,$ct [list c $lc eI $la eW $lb rms_pct $rms max_pct $mx Imin $lo Imax $hi]
    set scale [expr {$ct eq "tt:27" ? [posy::const 1] : [posy::div $il [gp::v I_L]]}]
    set veb [gp::fitted veb pnp_05v5 pnp_05v5 "" "" $iq $ct]
    set d [dict create rho $rho iq $iq il $il scale $scale veb $veb T [expr {$T + 273.15}]]
    dict set ctx $ct $d
    return $d
}

# ---- closed forms (tested against the thesis) ------------------------------

proc gp::resistor_area_min {a_r sigma} {
    if {!($a_r > 0) || !($sigma > 0)} { error "gp: A_R and sigma must be positive" }
    return [expr {pow($a_r / $sigma, 2)}]
}
proc gp::mirror_area_min {a_beta gm_id a_vt sigma} {
    foreach v [list $a_beta $gm_id $a_vt $sigma] {
        if {!($v > 0)} { error "gp: mirror coefficients and sigma must be positive" }
    }
    return [expr {pow(($a_beta + $gm_id * $a_vt) / $sigma, 2)}]
}
# First-order gain from the OTA's offset to VREF (docs/sizing.md).
proc gp::offset_gain {m3 r3b r1 rab rb} {
    return [expr {$m3 * $r3b * ($rab / ($r1 * $rb) + 1.0 / $rb)}]
}

# ---- posynomial forms of the core's gains -----------------------------------

# K = G4 / (G3 - G4) with re = R1 / D: (1 + (1 + 1/D) R1/R_ab) / D.
proc gp::K {} {
    variable D
    return [posy::add [posy::const [expr {1.0 / $D}]] \
        [posy::scale [posy::div [gp::v R_1] [gp::v R_ab]] [expr {(1 + 1.0 / $D) / $D}]]]
}
# G3 = 1/re + 1/R_ab = D/R1 + 1/R_ab.
proc gp::G3 {} {
    variable D
    return [posy::add [posy::scale [posy::pow [gp::v R_1] -1] $D] [posy::pow [gp::v R_ab] -1]]
}
# m3 R3b, the gain from the gate-driven current to VREF.
proc gp::g {} {
    return [posy::mul [posy::div [gp::v W_M3] [gp::v W_M]] [gp::v R_3b]]
}
# The OTA's offset to VREF, m3 R3b K G3 / beta, exact in re.
proc gp::gain_os {} {
    return [posy::mul [gp::g] [gp::K] [gp::G3] [posy::div [gp::v R_ab] [gp::v R_b]]]
}

# ---- the program -------------------------------------------------------------

proc gp::le {name lhs rhs about} {
    variable cons
    variable group
    lappend cons [dict create name $name kind le lhs $lhs rhs $rhs about $about group $group]
}
proc gp::eq {name lhs rhs about} {
    variable cons
    variable group
    if {![posy::is_mono $lhs] || ![posy::is_mono $rhs]} {
        error "gp: equality $name has a posynomial side"
    }
    lappend cons [dict create name $name kind eq lhs $lhs rhs $rhs about $about group $group]
}
# lhs <= limit, a number.
proc gp::limit {name lhs limit about} {
    gp::le $name [posy::scale $lhs [expr {1.0 / $limit}]] [posy::const 1] $about
}

# Condensed monomial of a posynomial at the round's point: the product of
# (term / w)^w with w each term's share there. It lies at or below the
# posynomial everywhere, so a constraint with it on the right is safe.
proc gp::condense {p} {
    variable point
    set vals [lmap t $p { posy::eval [list $t] $point }]
    set sum 0.0
    foreach x $vals { set sum [expr {$sum + $x}] }
    set m [posy::const 1]
    foreach t $p x $vals {
        set w [expr {$x / $sum}]
        set m [posy::mul $m [posy::pow [posy::scale [list $t] [expr {1.0 / $w}]] $w]]
    }
    return $m
}

proc gp::exprs {} {
    variable exprs
    return $exprs
}

# ---- constraint groups -----------------------------------------------------

# Sizes, the core's equations, the divider taps.
proc gp::group_core {} {
    variable params
    variable transistors
    variable D
    variable k_q
    set p $params
    set one [posy::const 1]
    set seen {}
    foreach {t dev w l i} $transistors {
        foreach {var lim kind} [list $w [dict get $p w_min] w $l [dict get $p l_min] l] {
            if {$var in $seen} continue
            lappend seen $var
            gp::le ${kind}_min_$var [posy::div [posy::const $lim] [gp::v $var]] $one \
                "thesis constraint 1: $var >= $lim um"
        }
    }
    foreach var [lsort -unique [lmap {t dev w l i} $transistors {set w}]] {
        gp::le w_max_$var [posy::scale [gp::v $var] [expr {1.0 / [dict get $p w_max]}]] $one \
            "$var <= [dict get $p w_max] um"
    }
    foreach var [lsort -unique [lmap {t dev w l i} $transistors {set l}]] {
        gp::le l_max_$var [posy::scale [gp::v $var] [expr {1.0 / [dict get $p l_max]}]] $one \
            "$var <= [dict get $p l_max] um"
    }
    gp::le wr_min [posy::div [posy::const [dict get $p wr_min]] [gp::v W_R]] $one "W_R >= [dict get $p wr_min] um (res_xhigh_po)"
    gp::le wr_max [posy::scale [gp::v W_R] [expr {1.0 / [dict get $p wr_max]}]] $one "W_R <= [dict get $p wr_max] um (res_xhigh_po)"
    gp::eq ptat [posy::mul [gp::v I_Q] [gp::v R_1]] [posy::const [expr {$k_q * 300.15 * $D}]] \
        "PTAT current: I_Q R_1 = (kT/q) D, D = ln [format %g [expr {round(exp($D))}]]"
    gp::eq leg [gp::v I_L] [dict get [gp::at tt:27] il] \
        "leg current: I_L = I_Q + VEB / R_ab, fitted as a monomial in I_Q and W_R"
    variable counts
    if {![dict size $counts]} {
        gp::eq vref [posy::mul [gp::v I_3] [gp::v R_3b]] [posy::const [dict get $p vref]] "VREF = I_3 R_3b"
    }
    gp::eq mirror_ratio [posy::mul [gp::v I_3] [gp::v W_M]] [posy::mul [gp::v I_L] [gp::v W_M3]] \
        "M3 : M1 = I_3 : I_L (equal lengths)"
    if {![dict size $counts]} {
        gp::eq drain_match [posy::mul [gp::v I_3] [gp::v R_3]] [dict get [gp::at tt:27] veb] \
            "M3's drain at VEB, as M1's and M2's"
    } else {
        gp::group_counts
    }
    gp::le r3_tap [posy::div [gp::v R_3b] [gp::v R_3]] $one "R_3b <= R_3"
    gp::le rb_tap [posy::div [gp::v R_b] [gp::v R_ab]] $one "R_b <= R_ab"
}

# Counts fixed by quantise.tcl: every resistor an integer count of one
# unit, M3 a count of M1's units; the equalities vref and drain_match
# become two-sided bands, since no integer choice meets them exactly.
proc gp::group_counts {} {
    variable counts
    variable params
    set c $counts
    set n1 [dict get $c R1]
    foreach {var key} {R_ab Rab R_b Rb R_3 R3 R_3b R3b} {
        gp::eq count_$var [gp::v $var] [posy::scale [gp::v R_1] [expr {double([dict get $c $key]) / $n1}]] \
            "$var = [dict get $c $key] units, R_1 = $n1 units"
    }
    gp::eq count_W_M3 [posy::scale [gp::v W_M3] [dict get $c M]] [posy::scale [gp::v W_M] [dict get $c Mthree]] \
        "M3 [dict get $c Mthree] units of M1's [dict get $c M]"
    gp::eq count_W_R [gp::v W_R] [posy::const [dict get $c w_r]] "res_xhigh_po width [dict get $c w_r] um"
    # A6 at the load mirror's length, so that X sits at XD's voltage: a
    # shorter A6 left a systematic offset of 0.2 to 0.5 mV in the schematic
    gp::eq length_A6 [gp::v L_A6] [gp::v L_A3] "L_A6 = L_A3: no systematic offset from the second stage's length"
    set vref [dict get $params vref]
    set b [dict get $c vref_band]
    set v [posy::mul [gp::v I_3] [gp::v R_3b]]
    gp::le vref_hi $v [posy::const [expr {$vref * (1 + $b)}]] "VREF = I_3 R_3b <= $vref V + [expr {100 * $b}] %"
    gp::le vref_lo [posy::const [expr {$vref * (1 - $b)}]] $v "VREF = I_3 R_3b >= $vref V - [expr {100 * $b}] %"
    # The drain band in volts, as a ratio to VEB1 at the point the counts were chosen at
    set veb [dict get [gp::at tt:27] veb]
    set d [expr {double([dict get $c drain_band]) / [dict get $c veb0]}]
    set top [posy::mul [gp::v I_3] [gp::v R_3]]
    gp::le drain_hi $top [posy::scale $veb [expr {1 + $d}]] "M3's drain at most [dict get $c drain_band] V above VEB1"
    gp::le drain_lo [posy::scale $veb [expr {1 - $d}]] $top "M3's drain at most [dict get $c drain_band] V below VEB1"
}

# First-order TC at t_tc, with the slope along the core's bias law there.
proc gp::group_temperature {} {
    variable params
    variable D
    variable k_q
    set ttc [dict get $params t_tc]
    set ct tt:$ttc
    set rho [dict get [gp::at $ct] rho]
    set iq [dict get [gp::at $ct] iq]
    set S [gp::fitted dveb_dt_ptat pnp_05v5 pnp_05v5 "" "" $iq $ct]
    set lhs [posy::scale [gp::v R_ab] [expr {$k_q * $D}]]
    set rhs [posy::mul [gp::v R_1] $S]
    variable counts
    if {![dict size $counts]} {
        gp::eq tc $lhs $rhs "first-order TC at $ttc C: R_ab (k/q) D = R_1 |dVEB/dT| along the bias law"
        return
    }
    set b [dict get $counts tc_band]
    gp::le tc_hi $lhs [posy::scale $rhs [expr {1 + $b}]] \
        "first-order TC at $ttc C: R_ab (k/q) D / (R_1 |dVEB/dT|) <= 1 + $b"
    gp::le tc_lo [posy::scale $rhs [expr {1 - $b}]] $lhs \
        "first-order TC at $ttc C: R_ab (k/q) D / (R_1 |dVEB/dT|) >= 1 - $b"
}

# The OTA: gain, balance, bias mirrors, floors.
proc gp::group_ota {} {
    variable params
    set p $params
    set one [posy::const 1]
    set gm1 [gp::tq gm A1]
    set gm6 [gp::tq gm A6]
    set gds [posy::mul [posy::add [gp::tq gds A2] [gp::tq gds A4]] [posy::add [gp::tq gds A6] [gp::tq gds A7]]]
    gp::le av_gain [posy::scale [posy::div [posy::mul [posy::div [gp::v R_3b] [gp::v R_b]] $gds] \
            [posy::mul $gm1 $gm6]] [dict get $p av_margin]] $one \
        "thesis constraint 7: A_V >= [dict get $p av_margin] R_3b / R_b (tt, 27 C)"
    gp::eq ota_balance [posy::mul [gp::v W_A6] [gp::v L_A3] [gp::v I_T]] \
        [posy::scale [posy::mul [gp::v I_2] [gp::v L_A6] [gp::v W_A3]] 2] \
        "no systematic offset: (W/L)_A6 / (W/L)_A4 = 2 I_2 / I_T"
    gp::eq bias_tail [posy::mul [gp::v I_T] [gp::v W_A8]] [posy::mul [gp::v I_B] [gp::v W_A5]] "A5 mirrors A8: I_T / I_B = W_A5 / W_A8"
    gp::eq bias_stage2 [posy::mul [gp::v I_2] [gp::v W_A8]] [posy::mul [gp::v I_B] [gp::v W_A7]] "A7 mirrors A8: I_2 / I_B = W_A7 / W_A8"
    foreach {var lim} [list I_T [dict get $p i_ota_min] I_2 [dict get $p i_ota_min] I_B [dict get $p i_bias_min]] {
        gp::le floor_$var [posy::div [posy::const $lim] [gp::v $var]] $one "$var >= $lim uA"
    }
}

# Supply current at a corner: every branch is a copy of the leg current.
proc gp::x_supply {ct} {
    set s [dict get [gp::at $ct] scale]
    set I_L [gp::v I_L]
    return [posy::mul [posy::add [posy::scale $I_L 2] [gp::v I_3] [gp::v I_T] [gp::v I_2] [gp::v I_B]] $s]
}
proc gp::group_supply {} {
    variable params
    gp::at_corners supply supply gp::x_supply [dict get $params i_max] "supply current at %s, low R <= [dict get $params i_max] uA"
}
proc gp::ct_text {ct} {
    lassign [split $ct :] c T
    return "$c, $T C"
}

# One constraint PREFIX_CORNER at each corner of the group KEY: the
# posynomial that 'figure CT' returns <= limit ('about' with %s for the
# corner).
proc gp::at_corners {key prefix figure limit about} {
    variable corners_of
    foreach ct [dict get $corners_of $key] {
        gp::limit ${prefix}_[string map {: _} $ct] [{*}$figure $ct] $limit [format $about [gp::ct_text $ct]]
    }
}
# The sum of the terms that 'figure CT' returns.
proc gp::sum_of {figure ct} {
    return [gp::sum_terms [$figure $ct]]
}

# Headroom at vdd_min: {name lhs rhs about} at an upper corner ct, where
# the supply is short of room, and at a lower corner, where the taps fall.
proc gp::x_headroom {ct side} {
    variable params
    variable transistors
    set vdd [posy::const [dict get $params vdd_min]]
    set a [gp::at $ct]
    set tap [posy::mul [posy::div [gp::v R_b] [gp::v R_ab]] [dict get $a veb]]
    set rho [dict get $a rho]
    set ota [dict get $params ota]
    set out {}
    if {$side eq "upper"} {
        if {$ota eq "pmos"} {
            lappend out in [posy::add $tap [gp::tq vgs A1 $ct] [gp::vsat A5 $ct]] $vdd \
                "tap + VSG_A1 + Vsat_A5 <= VDD"
            lappend out out [posy::add [gp::tq vgs M1 $ct] [gp::vsat A6 $ct]] $vdd \
                "VSG_M1 + Vsat_A6 <= VDD"
        } else {
            lappend out in [posy::add $tap [gp::tq vgs A3 $ct] [gp::vsat A1 $ct]] \
                [gp::condense [posy::add $vdd [gp::tq vgs A1 $ct]]] \
                "tap + VSG_A3 + Vsat_A1 <= VDD + VGS_A1 (right side condensed)"
            lappend out out [posy::add [gp::tq vgs M1 $ct] [gp::vsat A7 $ct]] $vdd \
                "VSG_M1 + Vsat_A7 <= VDD"
        }
        lappend out mirror [posy::add [dict get $a veb] [gp::vsat M1 $ct]] $vdd \
            "VEB + Vsat_M1 <= VDD (M1's and M2's drains)"
        set top [posy::mul [gp::v I_3] [dict get $a scale] $rho [gp::v R_3]]
        lappend out m3 [posy::add $top [gp::vsat M3 $ct]] $vdd "I_3 R_3 + Vsat_M3 <= VDD"
    } else {
        if {$ota eq "pmos"} {
            lappend out in [posy::add [gp::tq vgs A3 $ct] [gp::vsat A1 $ct]] \
                [gp::condense [posy::add $tap [gp::tq vgs A1 $ct]]] \
                "VGS_A3 + Vsat_A1 <= tap + VSG_A1 (right side condensed)"
            lappend out swing [gp::vsat A7 $ct] [gp::tq vgs M1 $ct] "Vsat_A7 <= VSG_M1"
        } else {
            lappend out in [posy::add [gp::tq vgs A1 $ct] [gp::vsat A5 $ct]] $tap "VGS_A1 + Vsat_A5 <= tap"
            lappend out swing [gp::vsat A6 $ct] [gp::tq vgs M1 $ct] "Vsat_A6 <= VSG_M1"
        }
    }
    return $out
}
proc gp::group_headroom {} {
    variable corners_of
    variable exprs
    foreach side {upper lower} key {headroom lowroom} {
        foreach ct [dict get $corners_of $key] {
            foreach {n lhs rhs about} [gp::x_headroom $ct $side] {
                set name hr_${n}_[string map {: _} $ct]
                gp::le $name $lhs $rhs "$about at [gp::ct_text $ct], VDD = vdd_min"
            }
        }
    }
}

# Line regulation at a corner: gain_os (vdd_max - vdd_min) / A_V, gds at
# the drain voltages that vdd_min leaves.
proc gp::x_line {ct} {
    variable params
    set q gds_lo
    set gds [posy::mul [posy::add [gp::tq $q A2 $ct] [gp::tq $q A4 $ct]] [posy::add [gp::tq $q A6 $ct] [gp::tq $q A7 $ct]]]
    set inv_av [posy::div $gds [posy::mul [gp::tq gm A1 $ct] [gp::tq gm A6 $ct]]]
    return [posy::scale [posy::mul [gp::gain_os] $inv_av] [expr {[dict get $params vdd_max] - [dict get $params vdd_min]}]]
}
proc gp::group_line {} {
    variable params
    gp::at_corners line line gp::x_line [dict get $params line_max] \
        "VREF(vdd_max) - VREF(vdd_min) = gain_os dV / A_V at %s <= [dict get $params line_max] V"
}

# Output noise at 1 kHz at a corner: a dict of terms (V^2/Hz), each
# source's power times its squared gain to VREF (sizing/core.tcl).
proc gp::x_noise {ct} {
    variable D
    variable q_e
    variable alpha
    set a [gp::at $ct]
    set rho [dict get $a rho]
    set sres [expr {[gp::sres $ct] * 1e3}]
    set K [gp::K]
    set K1 [posy::add $K [posy::const 1]]
    set G3 [gp::G3]
    set g [gp::g]
    set R_1 [gp::v R_1]; set R_ab [gp::v R_ab]; set R_b [gp::v R_b]; set R_3b [gp::v R_3b]
    set gw [posy::mul $g $rho]
    set cur [posy::mul [posy::div [gp::tq gm A3 $ct] [gp::tq gm A1 $ct]]]
    set sin [posy::add [posy::scale [gp::svg A1 $ct] 2] \
        [posy::scale [posy::mul [posy::pow $cur 2] [gp::svg A3 $ct]] 2]]
    set shot [posy::scale [dict get $a iq] [expr {2 * $q_e * 1e6}]]
    set ar [posy::scale $R_ab $alpha]
    set ab [posy::scale [posy::div $R_ab $R_b] $alpha]
    set t [dict create]
    dict set t ota [posy::mul [posy::pow [gp::gain_os] 2] $sin]
    dict set t M1  [posy::mul [posy::pow [posy::mul $gw $K] 2] [posy::pow [gp::tq gm M1 $ct] 2] [gp::svg M1 $ct]]
    dict set t M2  [posy::mul [posy::pow [posy::mul $gw $K1] 2] [posy::pow [gp::tq gm M2 $ct] 2] [gp::svg M2 $ct]]
    dict set t M3  [posy::mul [posy::pow [posy::mul $R_3b $rho] 2] [posy::pow [gp::tq gm M3 $ct] 2] [gp::svg M3 $ct]]
    dict set t Q1  [posy::mul [posy::pow [posy::mul $gw $K] 2] $shot]
    dict set t Q2  [posy::mul [posy::pow [posy::scale [posy::mul $gw $K1] [expr {1.0 / ($D + 1)}]] 2] $shot]
    dict set t R1  [posy::mul [posy::scale [posy::mul $rho $R_1] $sres] \
        [posy::pow [posy::scale [posy::div [posy::mul $g $K1] $R_1] [expr {$D / ($D + 1)}]] 2]]
    dict set t Ra  [posy::mul [posy::scale [posy::mul $rho $ar] $sres] \
        [posy::pow [posy::scale [posy::div [posy::mul $g $K] $R_1] $D] 2]]
    dict set t Rb  [posy::mul [posy::scale [posy::mul $rho $R_b] $sres] \
        [posy::pow [posy::mul $g $K [posy::add [posy::pow $R_ab -1] [posy::mul $G3 $ab]]] 2]]
    dict set t Rc  [posy::mul [posy::scale [posy::mul $rho $ar] $sres] \
        [posy::pow [posy::scale [posy::div [posy::mul $g $K1] $R_1] [expr {$D / ($D + 1)}]] 2]]
    dict set t Rd  [posy::mul [posy::scale [posy::mul $rho $R_b] $sres] \
        [posy::pow [posy::mul $g [posy::add [posy::div $K1 $R_ab] [posy::mul $K $G3 $ab]]] 2]]
    dict set t R3b [posy::scale [posy::mul $rho $R_3b] $sres]
    return $t
}
proc gp::sum_terms {t} {
    return [posy::add {*}[dict values $t]]
}
proc gp::group_noise {} {
    variable params
    set n [dict get $params noise_max]
    gp::at_corners noise noise {gp::sum_of gp::x_noise} [expr {$n * $n}] \
        "output noise^2 at 1 kHz at %s <= ([format %g [expr {$n * 1e6}]] uV/rtHz)^2"
}

# Mismatch at tt, 27 C: a dict of variance terms (V^2), each device's own
# sigma times its gain to VREF.
proc gp::vos2 {} {
    set pair [gp::device_of A1]
    set load [gp::device_of A3]
    set avtp [expr {sqrt(2) * [gp::coeff avt $pair]}]
    set avtl [expr {sqrt(2) * [gp::coeff avt $load]}]
    set abp  [expr {sqrt(2) * [gp::coeff abeta $pair]}]
    set abl  [expr {sqrt(2) * [gp::coeff abeta $load]}]
    set a1 [posy::mul [gp::v W_A1] [gp::v L_A1]]
    set a3 [posy::mul [gp::v W_A3] [gp::v L_A3]]
    set inv [posy::pow [gp::tq gm_id A1] -1]
    set terms [list [posy::div [posy::const [expr {$avtp * $avtp}]] $a1] \
        [posy::div [posy::mul [posy::pow [posy::div [gp::tq gm A4] [gp::tq gm A1]] 2] [posy::const [expr {$avtl * $avtl}]]] $a3]]
    if {$abp > 0} { lappend terms [posy::div [posy::mul [posy::pow $inv 2] [posy::const [expr {$abp * $abp}]]] $a1] }
    if {$abl > 0} { lappend terms [posy::div [posy::mul [posy::pow $inv 2] [posy::const [expr {$abl * $abl}]]] $a3] }
    return [posy::add {*}$terms]
}
proc gp::x_sigma {} {
    variable params
    variable D
    variable alpha
    variable arrayinfo
    variable k_q
    set vref [dict get $params vref]
    set K [gp::K]
    set K1 [posy::add $K [posy::const 1]]
    set G3 [gp::G3]
    set g [gp::g]
    set R_1 [gp::v R_1]; set R_ab [gp::v R_ab]; set R_b [gp::v R_b]
    set veb [dict get [gp::at tt:27] veb]
    set avt [gp::coeff avt pfet_01v8]
    set abt [gp::coeff abeta pfet_01v8]
    set ar [gp::coeff ar xhigh_po]
    set rsh [gp::rsh [gp::v W_R]]
    # one resistor's sigma^2 = A_R^2 rsh / (W_R^2 R)
    set sr [posy::scale [posy::div $rsh [posy::pow [gp::v W_R] 2]] [expr {$ar * $ar}]]
    set t [dict create]
    dict set t ota [posy::mul [posy::pow [gp::gain_os] 2] [gp::vos2]]
    foreach {m gain} [list M1 $K M2 $K1 M3 [posy::const 1]] {
        set w [expr {$m eq "M3" ? "W_M3" : "W_M"}]
        set s2 [posy::mul [posy::pow [gp::tq gm_id $m] 2] [posy::const [expr {$avt * $avt}]]]
        if {$abt > 0} { set s2 [posy::add $s2 [posy::const [expr {$abt * $abt}]]] }
        dict set t $m [posy::scale [posy::div [posy::mul [posy::pow $gain 2] $s2] [posy::mul [gp::v $w] [gp::v L_M]]] [expr {$vref * $vref}]]
    }
    set beta [posy::div $R_b $R_ab]
    set ab [posy::scale [posy::div $R_ab $R_b] $alpha]
    # voltage across each divider resistor, its sigma^2, its gain
    set va [posy::scale $veb $alpha]
    set vb [posy::mul $beta $veb]
    dict set t Ra [posy::mul [posy::pow [posy::scale [posy::div [posy::mul $g $K] $R_1] $D] 2] \
        [posy::pow $va 2] [posy::div $sr [posy::scale $R_ab $alpha]]]
    dict set t Rb [posy::mul [posy::pow [posy::mul $g $K [posy::add [posy::pow $R_ab -1] [posy::mul $G3 $ab]]] 2] \
        [posy::pow $vb 2] [posy::div $sr $R_b]]
    dict set t Rc [posy::mul [posy::pow [posy::scale [posy::div [posy::mul $g $K1] $R_1] [expr {$D / ($D + 1)}]] 2] \
        [posy::pow $va 2] [posy::div $sr [posy::scale $R_ab $alpha]]]
    dict set t Rd [posy::mul [posy::pow [posy::mul $g [posy::add [posy::div $K1 $R_ab] [posy::mul $K $G3 $ab]]] 2] \
        [posy::pow $vb 2] [posy::div $sr $R_b]]
    # R1 carries I_Q: its voltage is Vt D
    set vt [expr {$k_q * 300.15}]
    dict set t R1 [posy::mul [posy::pow [posy::scale [posy::div [posy::mul $g $K1] $R_1] [expr {$D / ($D + 1) * $vt * $D}]] 2] \
        [posy::div $sr $R_1]]
    dict set t R3b [posy::scale [posy::div $sr [gp::v R_3b]] [expr {$vref * $vref}]]
    set sv [expr {$vt * [dict get $params sigma_is]}]
    set N [dict get $arrayinfo N]
    dict set t Q1 [posy::scale [posy::pow [posy::scale [posy::div [posy::mul $g $K] $R_1] $D] 2] [expr {$sv * $sv}]]
    dict set t Q2 [posy::scale [posy::pow [posy::scale [posy::div [posy::mul $g $K1] $R_1] [expr {$D / ($D + 1)}]] 2] \
        [expr {$sv * $sv / $N}]]
    return $t
}
proc gp::group_mismatch {} {
    variable params
    variable exprs
    set p $params
    set one [posy::const 1]
    set s [dict get $p sigma_max]
    gp::limit sigma_vref [gp::sum_terms [gp::x_sigma]] [expr {$s * $s}] \
        "sigma(VREF)^2 from every mismatch term <= ([format %g [expr {$s * 1e3}]] mV)^2"
    set os2 [posy::mul [posy::pow [gp::gain_os] 2] [gp::vos2]]
    gp::limit offset $os2 [expr {pow([dict get $p vrefos_max], 2)}] \
        "sigma of VREF from the OTA's offset <= [dict get $p vrefos_max] V"
    set rsh [gp::rsh [gp::v W_R]]
    set ar [expr {sqrt(2) * [gp::coeff ar xhigh_po]}]
    set amin [gp::resistor_area_min $ar [dict get $p sigma_r]]
    dict set exprs r_area_min $amin
    foreach r {R_1 R_b R_3b R_ab} {
        gp::le r_area_$r [posy::div [posy::scale $rsh $amin] [posy::mul [gp::v $r] [posy::pow [gp::v W_R] 2]]] $one \
            "thesis constraint 3: area of $r >= (A_R / sigma_r)^2 = [format %.3g $amin] um^2"
    }
}

# Gate-bus capacitance at a corner, pF.
proc gp::x_cgb {ct} {
    return [posy::scale [posy::add [gp::tq cgg M1 $ct] [gp::tq cgg M2 $ct] [gp::tq cgg M3 $ct]] 1e-3]
}
# MiM capacitance at a corner over its value at tt.
proc gp::mim_ratio {ct} {
    variable camimc
    lassign [split $ct :] c T
    return [expr {[dict get $camimc $c] / [dict get $camimc tt]}]
}
# Phase lost beyond the dominant pole at a corner (rad): f_u (1 / p2 +
# R_z' C_x + R_core C_in + C_m / (2 gm_A3)), f_u = gm_A1 gm_M beta lambda
# R1 / Cc, lambda R1 the core's transfer (core::loop_factor) at the
# round's point. R_z' gm_A6 is held near 1 (gp::x_null), which leaves the
# zero above p2 and takes no credit for it
proc gp::x_pm {ct} {
    variable alpha
    variable D
    set rho [dict get [gp::at $ct] rho]
    set wu [gp::x_wu $ct]
    set cc [posy::scale [gp::v Cc] [gp::mim_ratio $ct]]
    set cx [gp::x_cx $ct]
    set cgb [gp::x_cgb $ct]
    set t [dict create]
    dict set t p2 [posy::mul $wu [posy::div [posy::add [posy::div [posy::mul $cx $cgb] $cc] $cx $cgb] \
        [gp::tq gm A6 $ct]]]
    dict set t nulling [posy::mul $wu [gp::v R_z] $rho $cx]
    # The pair's gate sees Ra in series with N3's and N4's impedances,
    # re || R_ab + (R1 + re) || R_ab = kappa R1 (1 + 2/D) (gp::core_share)
    variable kappa
    set rcore [posy::mul $rho [posy::add [posy::scale [gp::v R_1] [expr {$kappa * (1 + 2.0 / $D)}]] \
        [posy::scale [gp::v R_ab] $alpha]]]
    dict set t tap [posy::mul $wu $rcore [posy::scale [gp::tq cgg A1 $ct] 1e-3]]
    dict set t mirror [posy::mul $wu [posy::div [posy::scale [gp::tq cgg A3 $ct] 1e-3] [gp::tq gm A3 $ct]]]
    return $t
}
# (re || R_ab + (R1 + re) || R_ab) / (R1 (1 + 2/D)) with re = R1 / D: the
# impedances of N3 and N4 over their bound, taken at the round's point
proc gp::core_share {R1 Rab D} {
    if {!($R1 > 0 && $Rab > 0 && $D > 0)} { error "gp: core_share needs positive R1, R_ab and D" }
    set re [expr {double($R1) / $D}]
    set z3 [expr {$re * $Rab / ($re + $Rab)}]
    set z4 [expr {($R1 + $re) * $Rab / ($R1 + $re + $Rab)}]
    return [expr {($z3 + $z4) / ($R1 * (1 + 2.0 / $D))}]
}
# The loop's unity-gain frequency at a corner, rad/us
proc gp::x_wu {ct} {
    variable lambda
    set rho [dict get [gp::at $ct] rho]
    set cc [posy::scale [gp::v Cc] [gp::mim_ratio $ct]]
    return [posy::div [posy::mul [gp::tq gm A1 $ct] [gp::tq gm M1 $ct] \
        [posy::div [gp::v R_b] [gp::v R_ab]] [posy::scale [gp::v R_1] $lambda] $rho] $cc]
}
# Gate of the second stage A6 at a corner, pF
proc gp::x_cx {ct} {
    return [posy::scale [gp::tq cgg A6 $ct] 1e-3]
}
# R_z' gm_A6 at a corner, a monomial: held between null_lo and null_hi,
# so that the zero 1 / (Cc' (R_z' - 1 / gm_A6)) stays in the left half
# plane and at or above gm_A6 / (Cc' (null_hi - 1))
proc gp::x_null {ct} {
    return [posy::mul [gp::tq gm A6 $ct] [gp::v R_z] [dict get [gp::at $ct] rho]]
}
proc gp::group_stability {} {
    variable params
    variable corners_of
    gp::at_corners stability pm {gp::sum_of gp::x_pm} [dict get $params pm_loss] \
        "phase lost at %s <= [dict get $params pm_loss] rad"
    set lo [dict get $params null_lo]
    set hi [dict get $params null_hi]
    foreach ct [dict get $corners_of stability] {
        set x [gp::x_null $ct]
        gp::le null_lo_[string map {: _} $ct] [posy::const $lo] $x \
            "R_z gm_A6 >= $lo at [gp::ct_text $ct]: the zero in the left half plane"
        gp::le null_hi_[string map {: _} $ct] $x [posy::const $hi] \
            "R_z gm_A6 <= $hi at [gp::ct_text $ct]: the zero above gm_A6 / ([expr {$hi - 1}] Cc)"
    }
}

# The start-up current is su_ratio times the second stage's current (a
# copy of it), so that the OTA overrides a start-up not yet released.
proc gp::group_startup {} {
    variable params
    variable corners_of
    set isu [posy::scale [gp::v I_2] [dict get $params su_ratio]]
    foreach ct [dict get $corners_of startup] {
        gp::le startup_[string map {: _} $ct] \
            [posy::scale [gp::x_cgb $ct] [expr {[dict get $params v_slew] / [dict get $params t_slew]}]] \
            [posy::mul $isu [dict get [gp::at $ct] scale]] \
            "start-up ([dict get $params su_ratio] I_2) slews the gate bus by [dict get $params v_slew] V in [dict get $params t_slew] us at [gp::ct_text $ct]"
    }
}

proc gp::x_area {} {
    variable transistors
    variable arrayinfo
    variable camimc
    set terms {}
    foreach {t dev w l i} $transistors { lappend terms [posy::mul [gp::v $w] [gp::v $l]] }
    set W_R [gp::v W_R]
    lappend terms [posy::div [posy::mul [posy::pow $W_R 2] [posy::add [posy::scale [gp::v R_ab] 2] [gp::v R_1] [gp::v R_3] [gp::v R_z]]] [gp::rsh $W_R]]
    lappend terms [posy::const [dict get $arrayinfo area]]
    # Cc in pF over camimc in F/um^2
    lappend terms [posy::scale [gp::v Cc] [expr {1e-12 / [dict get $camimc tt]}]]
    return [posy::add {*}$terms]
}
proc gp::group_area {} {
    variable params
    gp::limit area [gp::x_area] [dict get $params a_max] "area <= [dict get $params a_max] um^2"
}

# ---- build -------------------------------------------------------------------

# Build the program from a fit table and the parameters. 'prev' holds the
# previous round's values (the start point in the first round): alpha =
# Ra / R_ab and the condensed constraints are taken there. Returns a dict:
# variables, objective, constraints (each with its group), uses, exprs,
# params, alpha, point.
proc gp::build {fittable p {objective area} {prev ""} {arrays ""}} {
    gp::use_table $fittable
    variable params $p
    variable uses {}
    variable cons {}
    variable exprs [dict create]
    variable ctx [dict create]
    variable objectives
    variable groups
    variable about
    variable start
    variable transistors [gp::table [dict get $p ota]]
    variable point [expr {$prev eq "" ? $start : $prev}]
    if {$arrays eq ""} { set arrays [gp::arrays] }
    if {![dict exists $arrays [dict get $p array]]} { error "gp: no drawn array [dict get $p array] in the table of arrays" }
    variable arrayinfo [dict get $arrays [dict get $p array]]
    variable D [expr {log([dict get $arrayinfo N])}]
    gp::corner_fits $fittable
    # Ra / R_ab at the point, or the value the point carries as alpha; a
    # floor of alpha_min keeps the solver's numbers sane (and the terms safe)
    variable alpha_min
    variable alpha [expr {[dict exists $point alpha] ? [dict get $point alpha]
        : ([dict get $point R_ab] - [dict get $point R_b]) / [dict get $point R_ab]}]
    set alpha [expr {max($alpha, $alpha_min)}]
    variable lambda [expr {[dict exists $point lambda] ? [dict get $point lambda]
        : [core::loop_factor [dict get $point R_1] [dict get $point R_ab] $D]}]
    variable kappa [gp::core_share [dict get $point R_1] [dict get $point R_ab] $D]
    variable arrayinfo
    variable D
    variable camimc
    if {$objective ni $objectives} {
        error "gp: unknown objective '$objective' (known: [join $objectives {, }])"
    }
    if {!($alpha > 0 && $alpha < 1)} { error "gp: Ra / R_ab = $alpha at the round's point is outside 0..1" }
    set camimc [dict create]
    foreach c {tt ss ff sf fs} { dict set camimc $c [kit::camimc $c] }

    foreach g $groups {
        variable group $g
        gp::group_$g
    }

    # Figures printed at tt, 27 C and at each corner
    dict set exprs gain_os [gp::gain_os]
    dict set exprs vos2 [gp::vos2]
    dict set exprs area [gp::x_area]
    dict set exprs sigma [gp::x_sigma]
    foreach ct [list tt:27 {*}[dict get $gp::corners_of noise]] { dict set exprs noise,$ct [gp::x_noise $ct] }
    foreach ct [list tt:27 {*}[dict get $gp::corners_of stability]] {
        dict set exprs pm,$ct [gp::x_pm $ct]
        dict set exprs wu,$ct [gp::x_wu $ct]
    }
    foreach ct [list tt:27 {*}[dict get $gp::corners_of line]] { dict set exprs line,$ct [gp::x_line $ct] }
    foreach ct {tt:27 ff:100 ff:0 ss:0 ss:100 sf:0 fs:100} { dict set exprs supply,$ct [gp::x_supply $ct] }
    foreach ct [dict get $gp::corners_of startup] { dict set exprs cgb,$ct [gp::x_cgb $ct] }
    foreach T {0 27 50 100} {
        set a [gp::at tt:$T]
        dict set exprs vref,$T [posy::mul [posy::div [gp::v I_3] [gp::v I_L]] [gp::v R_3b] [dict get $a rho] [dict get $a il]]
    }
    foreach ct {tt:27 sf:0 ss:0 ss:100 fs:100} {
        dict set exprs tap,$ct [posy::mul [posy::div [gp::v R_b] [gp::v R_ab]] [dict get [gp::at $ct] veb]]
    }

    switch $objective {
        area   { set obj [gp::x_area] }
        supply { set obj [gp::x_supply ff:100] }
        offset { set obj [posy::mul [posy::pow [gp::gain_os] 2] [gp::vos2]] }
    }
    set vars {}
    foreach c $cons {
        lappend vars {*}[posy::vars [dict get $c lhs]] {*}[posy::vars [dict get $c rhs]]
    }
    set vars [lsort -unique $vars]
    set vdict [dict create]
    foreach n $vars { dict set vdict $n [dict get $about $n] }
    return [dict create variables $vdict objective $obj objective_name $objective \
        constraints $cons uses $uses exprs $exprs params $p alpha $alpha lambda $lambda point $point D $D \
        array $arrayinfo transistors $transistors]
}

# The program with the inequalities of each group named relaxed by a
# slack of that group's own (rhs times s_GROUP, s_GROUP >= 1), minimising
# the product of the slacks; "" where no group named has an inequality.
# One group: feasible when that group alone stands in the way. Every
# group ("all"): a phase one, which finds a point to start the rounds at.
proc gp::relax {prob groups} {
    set cons {}
    set slacks {}
    foreach c [dict get $prob constraints] {
        set g [dict get $c group]
        if {[dict get $c kind] eq "le" && $g ne "core" && ($groups eq "all" || $g in $groups)} {
            dict set c rhs [posy::mul [dict get $c rhs] [posy::var s_$g]]
            if {"s_$g" ni $slacks} { lappend slacks s_$g }
        }
        lappend cons $c
    }
    if {![llength $slacks]} { return "" }
    set obj [posy::const 1]
    foreach s $slacks {
        lappend cons [dict create name floor_$s kind le lhs [posy::pow [posy::var $s] -1] rhs [posy::const 1] \
            about "$s >= 1" group slack]
        set obj [posy::mul $obj [posy::var $s]]
        dict set prob variables $s "1: factor on the right of group [string range $s 2 end]"
    }
    dict set prob constraints $cons
    dict set prob objective $obj
    dict set prob objective_name slack
    return $prob
}

# JSON for solve.py.
proc gp::json {prob} {
    package require json::write
    json::write indented 1
    set vars {}
    dict for {n a} [dict get $prob variables] {
        lappend vars $n [json::write object unit [json::write string [lindex [split $a :] 0]] \
            about [json::write string $a]]
    }
    set cs {}
    foreach c [dict get $prob constraints] {
        lappend cs [json::write object name [json::write string [dict get $c name]] \
            kind [json::write string [dict get $c kind]] \
            lhs [posy::json [dict get $c lhs]] rhs [posy::json [dict get $c rhs]] \
            about [json::write string [dict get $c about]]]
    }
    return [json::write object name [json::write string kc_bandgap] \
        variables [json::write object {*}$vars] \
        objective [json::write object sense [json::write string minimize] posynomial [posy::json [dict get $prob objective]]] \
        constraints [json::write array {*}$cs]]
}

# Fits used whose range the solution leaves: a list of dicts
# {scope device quantity corner variable value min max}.
proc gp::out_of_range {prob fittable values} {
    set out {}
    set seen {}
    foreach u [dict get $prob uses] {
        lassign $u scope device quantity rowscope W L I ct
        lassign [split $ct :] corner temp
        set row [fit::lookup $fittable $scope $device $corner $temp $quantity]
        foreach {var expr lo hi} [list W $W Wmin Wmax L $L Lmin Lmax I $I Imin Imax] {
            if {$expr eq "" || [dict get $row $lo] eq "-"} continue
            set x [posy::eval $expr $values]
            set key "$scope $ct $var"
            if {$key in $seen} continue
            if {$x < [dict get $row $lo] * (1 - 1e-6) || $x > [dict get $row $hi] * (1 + 1e-6)} {
                lappend seen $key
                lappend out [dict create scope $scope device $device quantity $quantity corner $ct variable $var \
                    value $x min [dict get $row $lo] max [dict get $row $hi]]
            }
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set fitsf ""; set out ""; set objective area; set settings {}
    foreach {k v} $argv {
        switch -- $k {
            -fits { set fitsf $v }
            -out { set out $v }
            -objective { set objective $v }
            -set { lappend settings $v }
            default { puts stderr "gp: unknown option '$k'"; exit 2 }
        }
    }
    if {$fitsf eq "" || $out eq ""} {
        puts stderr "usage: tclsh sizing/gp.tcl -fits FITS.tsv -out PROBLEM.json ?-objective area|supply|offset? ?-set NAME=VALUE ...?"
        exit 2
    }
    if {[catch {
        set prob [gp::build [fit::read_table $fitsf] [gp::params $settings] $objective]
        set tmp $out.tmp
        set f [open $tmp w]; puts $f [gp::json $prob]; close $f
        file rename -force $tmp $out
    } err]} {
        puts stderr $err
        exit 1
    }
}
