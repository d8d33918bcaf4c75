# ============================================================================
#  gp.test -- the geometric program's arithmetic, parameters and ranges
# ============================================================================
#
# The thesis's arithmetic, the parameters, the program built from a
# made-up fit table with every corner row (tests/cases/gp/corner_rows.tcl),
# and the range check that decides a refit. No solver runs here.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root sizing gp.tcl]
set gpcases [file join $kt_root tests cases gp]
source [file join $gpcases corner_rows.tcl]
set made_up [fit::read_table [corner_rows::write [file join $gpcases fits_made_up.tsv] \
    [file join $kt_out gp_tables fits_made_up.tsv]]]

# ---- the thesis's arithmetic (its chapter 5) --------------------------------
test gp-1.1 {resistor area: 7 % um at 1 % gives 49 um^2} {
    format %.6g [gp::resistor_area_min 0.07 0.01]
} 49
test gp-1.2 {offset: 17.8 x 550 uV = 9.79 mV} {
    format %.3g [expr {17.8 * 550e-6 * 1e3}]
} 9.79
test gp-1.3 {D is set by the drawn array: ln 8 = 2.0794 for the 3 x 3, ln 24 and ln 48 for the others} -body {
    lmap a {3x3 5x5 7x7} { format %.4f [dict get [gp::build $made_up [gp::params [list array=$a]]] D] }
} -result {2.0794 3.1781 3.8712}
test gp-1.4 {mirror area at the thesis's numbers is 40,000 um^2, not 3,600} {
    format %.6g [gp::mirror_area_min 0.004 [expr {2 / 0.05}] 0.0149 0.003]
} 40000
test gp-1.5 {offset gain at the thesis's resistors: (R3/R1)(R2/Rb) = 17.54, plus R3/Rb = 2.54} {
    # Table 5.5 lengths at one width: Ra 696.45, Rb 178.5, R1 126.5, R3 452.65 um.
    set rab [expr {696.45 + 178.5}]
    list [format %.2f [expr {452.65 / 126.5 * $rab / 178.5}]] \
         [format %.2f [gp::offset_gain 1 452.65 126.5 $rab 178.5]]
} {17.54 20.08}
test gp-1.6 {a non-positive coefficient to the closed forms fails} -body {
    gp::resistor_area_min 0 0.01
} -returnCodes error -match glob -result {*positive*}

# ---- parameters -------------------------------------------------------------
test gp-2.1 {an unknown parameter fails and names the known ones} -body {
    gp::params {i_mx=17}
} -returnCodes error -match glob -result {*unknown parameter 'i_mx'*i_max*}
test gp-2.2 {a zero bound fails; a negative one fails} -body {
    list [catch {gp::params {i_max=0}} e1] [catch {gp::params {a_max=-1}} e2] [string match *positive* $e1]
} -result {1 1 1}
test gp-2.3 {a bound that is not a number fails} -body {
    gp::params {a_max=lots}
} -returnCodes error -match glob -result {*must be a number*}
test gp-2.4 {vdd_min at or above vdd_max fails; an unknown array or OTA type fails} -body {
    list [catch {gp::params {vdd_min=1.8}}] [catch {gp::params {vdd_min=1.79}}] \
        [catch {gp::params {array=4x4}} e1] [string match *4x4* $e1] [catch {gp::params {ota=cmos}} e2] [string match *cmos* $e2]
} -result {1 0 1 1 1 1}
test gp-2.5 {a setting without '=' fails} -body {
    gp::params {i_max}
} -returnCodes error -match glob -result {*NAME=VALUE*}
test gp-2.6 {an unknown objective fails} -body {
    gp::build $made_up [gp::params {}] power
} -returnCodes error -match glob -result {*unknown objective 'power'*}

# ---- the program ------------------------------------------------------------
test gp-3.1 {every constraint is named once, le has a monomial rhs, eq two monomials} -body {
    set prob [gp::build $made_up [gp::params {}]]
    set names {}; set bad {}
    foreach c [dict get $prob constraints] {
        lappend names [dict get $c name]
        if {![posy::is_mono [dict get $c rhs]]} { lappend bad [dict get $c name] }
        if {[dict get $c kind] eq "eq" && ![posy::is_mono [dict get $c lhs]]} { lappend bad [dict get $c name] }
    }
    list [expr {[llength $names] == [llength [lsort -unique $names]]}] $bad \
        [expr {{offset} in $names && {av_gain} in $names && {tc} in $names && {area} in $names}]
} -result {1 {} 1}
# The leg current at tt, 27 C by hand from the made-up PNP: at 1 uA, VEB
# 0.68 V; the tc condition puts R_ab = T0 S / I_Q with S the slope along
# the bias law at 50 C, at the current there 1 x 323.15 / 300.15 = 1.0766
# uA: 1.65 mV/K x 1.0766^-0.05 = 1.6440 mV/K, R_ab = 0.49345 MOhm, so
# I_L = 1 + 0.68 / 0.49345 = 2.3781 uA. With the slope at a fixed current
# (1.8 mV/K) it would be 2.2587 (design review S1).
test gp-3.2 {the leg current at 1 uA, tt, 27 C is 2.3781 uA by hand} -body {
    gp::build $made_up [gp::params {}]
    format %.4f [gp::leg_value tt:27 1.0 1.41]
} -result 2.3781
test gp-3.3 {a fit row missing from the table fails, naming it} -body {
    set t [lsearch -all -inline -not -regexp $made_up {quantity gds}]
    set t {}
    foreach r $made_up { if {!([dict get $r quantity] eq "gds" && [dict get $r device] eq "nfet_01v8")} { lappend t $r } }
    gp::build $t [gp::params {}]
} -returnCodes error -match glob -result {*nfet_01v8*gds*}
test gp-3.4 {the PTAT equation holds at a point by hand: I_Q R_1 = (kT/q) D} -body {
    set prob [gp::build $made_up [gp::params {}]]
    foreach c [dict get $prob constraints] { if {[dict get $c name] eq "ptat"} { set pc $c } }
    # 1 uA x 0.0538 MOhm against 25.865 mV x 2.0794 = 53.78 mV.
    set v {I_Q 1 R_1 0.05378}
    expr {abs([posy::eval [dict get $pc lhs] $v] / [posy::eval [dict get $pc rhs] $v] - 1) < 1e-3}
} -result 1

# The sheet resistance: its width exponent is used, its length exponent left
# out only while small.
proc with_rsh {table eW eL} {
    set out {}
    foreach r $table {
        if {[dict get $r quantity] eq "rsh"} { dict set r eW $eW; dict set r eL $eL }
        lappend out $r
    }
    return $out
}
test gp-3.5 {rsh at W_R = 2 um with eW = -0.1: 2000 x 2^-0.1 = 1866 ohm/sq by hand} -body {
    gp::build [with_rsh $made_up -0.1 0] [gp::params {}]
    format %.0f [expr {[posy::eval [gp::rsh [posy::var W_R]] {W_R 2}] * 1e6}]
} -result 1866
test gp-3.6 {a length exponent of 0.02 is left out; 0.025 is an error} -body {
    set a [catch {gp::build [with_rsh $made_up 0 0.02] [gp::params {}]}]
    set b [catch {gp::build [with_rsh $made_up 0 -0.025] [gp::params {}]} e]
    list $a $b [string match "*too large to leave out*" $e]
} -result {0 1 1}

# ---- range check ------------------------------------------------------------
proc point {args} {
    set v {W_M 10 L_M 2 W_M3 10 W_P1 1 W_P2 1 W_P3 1 L_P2 1 W_A1 10 L_A1 1 W_A3 5 L_A3 2 W_A5 5 L_A5 1
           W_A6 5 L_A6 1 W_A7 5 W_A8 2 I_Q 1 I_L 2 I_3 2 I_T 2 I_2 2 I_B 1 D 3 R_1 0.1 R_ab 0.5 R_b 0.2
           R_3 0.3 R_3b 0.25 W_R 1}
    foreach {k x} $args { dict set v $k $x }
    return $v
}
test gp-4.1 {a point inside every range needs no refit} -body {
    set prob [gp::build $made_up [gp::params {}]]
    gp::out_of_range $prob $made_up [point]
} -result {}
test gp-4.2 {W_M at the range's edge (100 um) is inside; 100.1 um is outside for M1 (whose scope M2 shares)} -body {
    set prob [gp::build $made_up [gp::params {}]]
    set a [gp::out_of_range $prob $made_up [point W_M 100]]
    set b [gp::out_of_range $prob $made_up [point W_M 100.1]]
    list [llength $a] [lsort -unique [lmap x $b {dict get $x scope}]] [lsort -unique [lmap x $b {dict get $x variable}]]
} -result {0 M1 W}
test gp-4.3 {a PNP current past the fit's range is reported; under it too} -body {
    set prob [gp::build $made_up [gp::params {}]]
    set hi [gp::out_of_range $prob $made_up [point I_Q 16.5]]
    set lo [gp::out_of_range $prob $made_up [point I_Q 0.049]]
    # Every transistor's current at a corner follows I_Q, so they leave
    # their ranges too; the PNP at tt, 27 C is the one asked about.
    lmap set [list $hi $lo] { expr {{pnp_05v5 tt:27 I} in [lmap x $set {list [dict get $x scope] [dict get $x corner] [dict get $x variable]}]} }
} -result {1 1}
test gp-4.4 {the tail's current I_T/2 is what A1 is checked at} -body {
    set prob [gp::build $made_up [gp::params {}]]
    # I_T = 33 uA puts the pair A1, A2 and the load A3, A4 at 16.5 uA
    # (outside 0.25..16) and A5 at 33 uA; each pair is one fit scope, named
    # by its first transistor.
    set out [gp::out_of_range $prob $made_up [point I_T 33]]
    lsort -unique [lmap x $out {dict get $x scope}]
} -result {A1 A3 A5}

# ---- posynomials --------------------------------------------------------------
test gp-5.1 {a posynomial cannot be raised to a fractional power} -body {
    posy::pow [posy::add [posy::var x] [posy::var y]] 0.5
} -returnCodes error -match glob -result {*whole power*}
test gp-5.2 {division by a posynomial fails} -body {
    posy::div [posy::var x] [posy::add [posy::var x] [posy::var y]]
} -returnCodes error -match glob -result {*division by a posynomial*}
test gp-5.3 {a zero coefficient fails} -body {
    posy::mono 0 {x 1}
} -returnCodes error -match glob -result {*positive*}
test gp-5.4 {(x + y)^2 at x = 2, y = 3 is 25; like terms combine} {
    set p [posy::pow [posy::add [posy::var x] [posy::var y]] 2]
    list [posy::eval $p {x 2 y 3}] [llength $p]
} {25.0 3}

# ---- relaxed programs ---------------------------------------------------------
test gp-6.1 {relaxing one group puts its slack on each of its inequalities and on no other} -body {
    set prob [gp::build $made_up [gp::params {}]]
    set r [gp::relax $prob noise]
    set with {}
    foreach c [dict get $r constraints] {
        if {"s_noise" in [posy::vars [dict get $c rhs]]} { lappend with [dict get $c name] }
    }
    list [lsort $with] [dict get $r objective] [expr {[gp::relax $prob nosuchgroup] eq ""}] \
        [expr {[gp::relax $prob temperature] eq ""}]
} -result {{noise_sf_0 noise_sf_100 noise_ss_100} {{1.0 {s_noise 1.0}}} 1 1}
test gp-6.2 {relaxing every group: one slack a group, none on the core, the objective their product} -body {
    set prob [gp::build $made_up [gp::params {}]]
    set r [gp::relax $prob all]
    set bad {}
    set slacks {}
    foreach c [dict get $r constraints] {
        set s [lsearch -all -inline [posy::vars [dict get $c rhs]] s_*]
        if {[dict get $c group] eq "core" && [llength $s]} { lappend bad [dict get $c name] }
        if {[dict get $c kind] eq "le" && [dict get $c group] ni {core slack} && $s ne "s_[dict get $c group]"} {
            lappend bad [dict get $c name]
        }
        lappend slacks {*}$s
    }
    list $bad [lsort -unique $slacks] [lsort [posy::vars [dict get $r objective]]]
} -result {{} {s_area s_headroom s_line s_mismatch s_noise s_ota s_stability s_startup s_supply} {s_area s_headroom s_line s_mismatch s_noise s_ota s_stability s_startup s_supply}}

# ---- the table of drawn arrays ------------------------------------------------
test gp-7.1 {the committed table of drawn arrays reads: N 8, 24, 48 and the 3 x 3 area} -body {
    set a [gp::arrays]
    list [lmap n {3x3 5x5 7x7} {dict get $a $n N}] [dict get $a 3x3 area]
} -result {{8 24 48} 594.37}
test gp-7.2 {a garbled or missing table of arrays fails, naming file and line} -body {
    set out {}
    foreach c {arrays_bad_n arrays_bad_number arrays_no_header no_such_arrays} {
        catch {gp::arrays [file join $gpcases $c.tsv]} e
        lappend out $e
    }
    join $out \n
} -result {pnp_arrays: arrays_bad_n.tsv line 3: N = 9 is not rows x cols - 1
pnp_arrays: arrays_bad_number.tsv line 3: 'wide' is not a positive number
pnp_arrays: arrays_no_header.tsv line 2: header is not 'array rows cols N width_um height_um area_um2'
pnp_arrays: no table of drawn PNP arrays at no_such_arrays.tsv}
