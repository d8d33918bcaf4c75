# ============================================================================
#  kit.test -- tests of the xhigh_po body, deck heads and camimc
# ============================================================================
#
# benches/kit.tcl writes the res_xhigh_po body that ngspice 45 honours:
# the card's tc1, tc2 on the body instance about 27 C, with noisy=1. The
# writer is tried on made-up files in tests/cases/kit/; the body it writes
# from the installed kit is run in ngspice on the deck bodies there, one
# folder and one thread a run, against hand figures from the card.
# kit::camimc is held against the kit's passive corner files, and tried
# on copied kit trees in $kt_out/kit holding case files.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches kit.tcl]
set kcases [file join $kt_root tests cases kit]
set kout   [file join $kt_out kit]
set kbody  [file join $kout kc_res_xhigh_po.spice]
file delete -force $kout
file mkdir $kout

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

# Runs deck body tests/cases/kit/CASE.sp at CORNER in $kt_out/kit/RUN,
# after a title and kit::head's text (body "" is the kit's own); returns
# the ngspice output. A non-zero exit or an Error line fails.
proc kit_run {run case corner body} {
    global kcases kout
    set dir [file join $kout $run]
    file delete -force $dir
    file mkdir $dir
    set head [kit::head $corner -body $body]
    set f [open [file join $kcases $case.sp] r]
    set deck [read $f]
    close $f

    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f
    set f [open [file join $dir deck.sp] w]
    puts $f "* kit test: $run, $case.sp at $corner"
    puts -nonewline $f $head
    puts -nonewline $f $deck
    close $f

    set old [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b deck.sp 2>@1} out]
    } finally {
        cd $old
    }
    set f [open [file join $dir ngspice.out] w]
    puts $f $out
    close $f
    if {$rc} { error "kit_run $run: ngspice failed: [lrange [split $out \n] end-3 end]" }
    if {[regexp -line {^\s*Error\M.*$} $out line]} { error "kit_run $run: $line" }
    return $out
}

# Each run once: its output, or its error again on every call
array set kit_outputs {}
proc kit_output {run case corner body} {
    global kit_outputs
    if {![info exists kit_outputs($run)]} {
        set kit_outputs($run) [list [catch {kit_run $run $case $corner $body} out] $out]
    }
    lassign $kit_outputs($run) rc out
    if {$rc} { error $out }
    return $out
}

# Figures printed as 'NAME = value', as a dict of doubles (ngspice prints
# 147306 for 147306.0); one missing or not a plain number fails.
proc kit_values {out names} {
    set v [dict create]
    foreach n $names {
        if {![regexp -line "^$n = (\\S*)\\s*\$" $out -> x]
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} {
            error "no figure $n in the ngspice output"
        }
        dict set v $n [expr {double($x)}]
    }
    return $v
}

# "ok" when got lies within tol (relative) of want, else both figures
proc kit_within {what got want tol} {
    if {abs($got / $want - 1) <= $tol} { return ok }
    format "%s = %.6g against %.6g: off %.3f %%, limit %.3g %%" \
        $what $got $want [expr {100 * ($got / $want - 1)}] [expr {100 * $tol}]
}

# R(T)/R(27) of the card's polynomial about its tnom of 25 C
proc kit_card_ratio {a b t} {
    expr {(1 + $a * ($t - 25) + $b * ($t - 25) ** 2) / (1 + 2 * $a + 4 * $b)}
}

# Body text of the made-up pair, as lines
proc kit_made_up {} {
    global kcases
    split [kit::xhigh_po -models [file join $kcases models_good.spice] \
        -widths [file join $kcases widths_good.spice]] \n
}

# ----------------------------------------------------------------------------
#  Writer on made-up files
# ----------------------------------------------------------------------------

test kit-1.1 {made-up pair: the subcircuit is renamed kc_res_xhigh_po_body} -body {
    set t [join [kit_made_up] \n]
    list [regexp -line {^\.subckt\s+kc_res_xhigh_po_body\s+r0 r1 sub mult=1$} $t] \
        [regexp -line {^\.ends kc_res_xhigh_po_body$} $t] \
        [regexp -line {^\.(subckt|ends)\s+sky130_fd_pr__res_xhigh_po(\s|$)} $t]
} -result {1 1 0}
test kit-1.2 {made-up pair: tc1, tc2, noisy=1 follow the body instance's last line} -body {
    set l [kit_made_up]
    set n [lsearch -regexp $l {^rbody\s}]
    list [expr {[lindex $l $n] eq "rbody t1 t2 r = \{rb*"}] \
        [expr {[lindex $l $n+1] eq "+ (1+0.01*abs(v(t1,t2)))\}"}] \
        [regexp {^\+ tc1 = \{[^{}]+\} tc2 = \{[^{}]+\} noisy = 1$} [lindex $l $n+2]]
} -result {1 1 1}
test kit-1.3 {made-up pair: the two-line resbody card is gone, reshead kept} -body {
    set l [kit_made_up]
    list [llength [lsearch -all -regexp $l {(?i)^\.model\s+resbody}]] \
        [llength [lsearch -all -regexp $l {tc2 = 1e-6 tnom = 25}]] \
        [llength [lsearch -all -exact $l {.model reshead r tc1 = 1e-4 tc2 = 0 tnom = 25}]]
} -result {0 0 1}
test kit-1.4 {made-up pair: the five width subcircuits call kc_res_xhigh_po_body at their width} -body {
    set t [join [kit_made_up] \n]
    set calls [lmap w {0.35 0.69 1.41 2.85 5.73} {
        set name sky130_fd_pr__res_xhigh_po_[string map {. p} $w]
        set call "xunit a b s kc_res_xhigh_po_body l=l w=$w mult=mult"
        string match "*\n.subckt $name a b s mult=1 l=1\n$call\n.ends $name\n*" $t
    }]
    list {*}$calls [regexp -line {^x.*\ssky130_fd_pr__res_xhigh_po\s} $t]
} -result {1 1 1 1 1 0}
# Hand, card tc1 = -2e-3, tc2 = 1e-6, tnom = 25, about 27 C:
#   1 + 2 tc1 + 4 tc2 = 1 - 4e-3 + 4e-6          = 0.996004
#   tc1' = (tc1 + 4 tc2) / 0.996004 = -1.996e-3 / 0.996004 = -2.004008e-3
#   tc2' = tc2 / 0.996004           =  1e-6 / 0.996004     =  1.004012e-6
test kit-1.5 {made-up pair: tc1' = -2.004008e-3, tc2' = 1.004012e-6 from the written expressions} -body {
    set l [kit_made_up]
    set c [lindex $l [lsearch -regexp $l {^\+ tc1 = }]]
    if {![regexp {^\+ tc1 = \{([^{}]+)\} tc2 = \{([^{}]+)\}} $c -> e1 e2]} { error "no coefficients in '$c'" }
    list [format %.7g [expr $e1]] [format %.7g [expr $e2]] \
        [kit_within tc1' [expr $e1] -2.004008e-3 1e-6] [kit_within tc2' [expr $e2] 1.004012e-6 1e-6]
} -result {-0.002004008 1.004012e-06 ok ok}

# ----------------------------------------------------------------------------
#  Writer errors
# ----------------------------------------------------------------------------

proc kit_made_up_error {models widths} {
    global kcases
    kit::xhigh_po -models [file join $kcases $models] -widths [file join $kcases $widths]
}
test kit-2.1 {no resbody card: error names the file and the subcircuit's lines} -body {
    kit_made_up_error models_no_card.spice widths_good.spice
} -returnCodes error -match glob -result {kit: *models_no_card.spice lines 2-8: subcircuit sky130_fd_pr__res_xhigh_po has no .model resbody card}
test kit-2.2 {a card with no tc1: error names the file and line 5} -body {
    kit_made_up_error models_no_tc1.spice widths_good.spice
} -returnCodes error -match glob -result {kit: *models_no_tc1.spice line 5: card resbody has no tc1}
test kit-2.3 {a card with an unclosed brace: error names the file and line 5} -body {
    kit_made_up_error models_brace.spice widths_good.spice
} -returnCodes error -match glob -result {kit: *models_brace.spice line 5: garbled card: unclosed brace in tc1}
test kit-2.4 {a card whose tc2 is a word: error names the file and line 5} -body {
    kit_made_up_error models_tc2_word.spice widths_good.spice
} -returnCodes error -match glob -result {kit: *models_tc2_word.spice line 5: garbled card: tc2 = 'two' is not a number}
test kit-2.5 {a models file that does not exist: error names it} -body {
    kit_made_up_error no_such_models.spice widths_good.spice
} -returnCodes error -match glob -result {kit: *no_such_models.spice does not exist or can't be read}
# A subcircuit that is absent has no line: the error names the file and it
test kit-2.6 {a width file without the 2.85 um subcircuit: error names the file and the subcircuit} -body {
    kit_made_up_error models_good.spice widths_no_2p85.spice
} -returnCodes error -match glob -result {kit: *widths_no_2p85.spice: no subcircuit sky130_fd_pr__res_xhigh_po_2p85}
test kit-2.7 {the 0.69 um subcircuit calling w=0.7: error names the file and line 6} -body {
    kit_made_up_error models_good.spice widths_wrong_w.spice
} -returnCodes error -match glob -result {kit: *widths_wrong_w.spice line 6: sky130_fd_pr__res_xhigh_po_0p69 does not call sky130_fd_pr__res_xhigh_po with w=0.69}
test kit-2.8 {a writer error leaves no body file behind} -body {
    set out [file join $kout failed_body.spice]
    list [catch {kit::write_xhigh_po $out -models [file join $kcases models_no_tc1.spice] \
        -widths [file join $kcases widths_good.spice]}] [llength [glob -nocomplain $out*]]
} -result {1 0}

# ----------------------------------------------------------------------------
#  Corrected body from the installed kit
# ----------------------------------------------------------------------------

test kit-3.1 {the corrected body is written from the kit: one renamed subcircuit, five width callers} -body {
    kit::write_xhigh_po $kbody
    set f [open $kbody r]
    set t [read $f]
    close $f
    list [llength [regexp -all -inline -line {^\.subckt\s+kc_res_xhigh_po_body\s} $t]] \
        [llength [regexp -all -inline -line {^\+ tc1 = \{.*\} tc2 = \{.*\} noisy = 1$} $t]] \
        [llength [regexp -all -inline -line {^x\S*\s.*\skc_res_xhigh_po_body\s} $t]] \
        [llength [regexp -all -inline -line {(?i)^\.model\s+resbody} $t]]
} -result {1 1 5 0}

# ----------------------------------------------------------------------------
#  Deck head
# ----------------------------------------------------------------------------

# Kit lines of a head (no comments, no blank lines)
proc kit_head_lines {text} {
    lsearch -all -inline -not -regexp [split $text \n] {^(\*.*|\s*)$}
}
test kit-4.1 {an unknown corner fails} -body {
    kit::head xx -body ""
} -returnCodes error -match glob -result {kit::head: unknown corner 'xx'*}
test kit-4.2 {-res typ with -cap high fails} -body {
    kit::head tt -body "" -res typ -cap high
} -returnCodes error -match glob -result {*moves resistors and capacitors together: -res typ with -cap high}
test kit-4.3 {a corrected body that does not exist fails} -body {
    kit::head tt -body [file join $kout no_such_body.spice]
} -returnCodes error -match glob -result {kit::head: no corrected body at *no_such_body.spice}
test kit-4.4 {ss loads the high resistor and capacitor parameters, and nothing nominal} -body {
    set t [kit::head ss -body $kbody]
    list [regexp {/continuous/parameters_res_high\.spice"} $t] \
        [regexp {/continuous/parameters_cap_high\.spice"} $t] \
        [regexp {/rescap/res_high__cap_high\.spice"} $t] \
        [regexp {_nom\.spice|res_typical|_low} $t]
} -result {1 1 1 0}
test kit-4.5 {ff loads the low resistor and capacitor parameters, and nothing nominal} -body {
    set t [kit::head ff -body $kbody]
    list [regexp {/continuous/parameters_res_low\.spice"} $t] \
        [regexp {/continuous/parameters_cap_low\.spice"} $t] \
        [regexp {/rescap/res_low__cap_low\.spice"} $t] \
        [regexp {_nom\.spice|res_typical|_high} $t]
} -result {1 1 1 0}
test kit-4.6 {tt loads the nominal resistor and capacitor parameters} -body {
    set t [kit::head tt -body $kbody]
    list [regexp {/continuous/parameters_res_nom\.spice"} $t] \
        [regexp {/continuous/parameters_cap_nom\.spice"} $t] \
        [regexp {/rescap/res_typical__cap_typical\.spice"} $t] \
        [regexp {_high|_low} $t]
} -result {1 1 1 0}
test kit-4.7 {the corrected body's .include comes before every kit line, once} -body {
    set l [kit_head_lines [kit::head ss -body $kbody]]
    set inc ".include \"[file normalize $kbody]\""
    list [expr {[lindex $l 0] eq $inc}] [llength [lsearch -all -exact $l $inc]] [expr {[llength $l] > 10}]
} -result {1 1 1}
test kit-4.8 {-body "" loads no corrected body} -body {
    set t [kit::head tt -body ""]
    list [string match *kc_res_xhigh_po* $t] [string match {.param *} [lindex [kit_head_lines $t] 0]]
} -result {0 1}

# ----------------------------------------------------------------------------
#  Runs: temperature
# ----------------------------------------------------------------------------

# Hand figures from the card, R(T) = R25 (1 + a (T-25) + b (T-25)^2),
# a = -1.47e-3 - 5e-7 rs, b = 2.7e-6, divided by R27 = R25 (1 + 2a + 4b):
#   tt, rs 2000: a = -2.47e-3, 1 + 2a + 4b = 0.9950708
#     R(0)/R27   = (1 + 25 x 2.47e-3 + 625 x 2.7e-6) / 0.9950708
#                = 1.0634375 / 0.9950708 = 1.06871
#     R(100)/R27 = (1 - 75 x 2.47e-3 + 5625 x 2.7e-6) / 0.9950708
#                = 0.8299375 / 0.9950708 = 0.83405
#   ss, rs 2300: a = -2.62e-3, 1 + 2a + 4b = 0.9947708
#     R(0)/R27   = 1.0671875 / 0.9947708 = 1.07280
#     R(100)/R27 = 0.8186875 / 0.9947708 = 0.82299
# The heads, 2 x 188.2 / (weff + 1.41) with their own tc, are left out:
# at 20 um they are 224 ohm of 147.3 kohm at 0.35 um (0.15 %) and 89 ohm
# of 14.36 kohm at 2.85 um (0.62 %). Their R(100)/R27 is 0.8954 (tc1
# -4.3e-4, tc2 -1.3e-5 about 25 C), so they move the unit's by at most
# 0.62 % x (0.8954 - 0.8340) = 0.04 %, inside the 0.5 % allowed.
set tt_a -2.47e-3
set ss_a -2.62e-3
set card_b 2.7e-6

test kit-5.1 {hand figures: tt 1.06871 and 0.83405, ss 1.07280 and 0.82299} -body {
    lmap {a t} [list $tt_a 0 $tt_a 100 $ss_a 0 $ss_a 100] { format %.5f [kit_card_ratio $a $card_b $t] }
} -result {1.06871 0.83405 1.07280 0.82299}
test kit-5.2 {tt 0.35 x 20 um: R(0)/R27 and R(100)/R27 within 0.5 % of the card's} -body {
    set v [kit_values [kit_output tt_0p35 temp_w0p35 tt $kbody] {R27 R0 R100}]
    dict with v {}
    list [kit_within R0/R27 [expr {$R0 / $R27}] [kit_card_ratio $tt_a $card_b 0] 0.005] \
        [kit_within R100/R27 [expr {$R100 / $R27}] [kit_card_ratio $tt_a $card_b 100] 0.005]
} -result {ok ok}
test kit-5.3 {tt 2.85 x 20 um: R(0)/R27 and R(100)/R27 within 0.5 % of the card's} -body {
    set v [kit_values [kit_output tt_2p85 temp_w2p85 tt $kbody] {R27 R0 R100}]
    dict with v {}
    list [kit_within R0/R27 [expr {$R0 / $R27}] [kit_card_ratio $tt_a $card_b 0] 0.005] \
        [kit_within R100/R27 [expr {$R100 / $R27}] [kit_card_ratio $tt_a $card_b 100] 0.005]
} -result {ok ok}
test kit-5.4 {ss 2.85 x 20 um: R(0)/R27 and R(100)/R27 within 0.5 % of the card's at rs 2300} -body {
    set v [kit_values [kit_output ss_2p85 temp_w2p85 ss $kbody] {R27 R0 R100}]
    dict with v {}
    list [kit_within R0/R27 [expr {$R0 / $R27}] [kit_card_ratio $ss_a $card_b 0] 0.005] \
        [kit_within R100/R27 [expr {$R100 / $R27}] [kit_card_ratio $ss_a $card_b 100] 0.005]
} -result {ok ok}

# Hand: at 27 C dT = 0 and the instance's tc terms vanish, so the
# corrected body equals the kit's (at 2.85 x 20 um tt: body 2000 x
# 19.9408 / 2.794 = 14274 ohm, heads 89.45 ohm, 14363 ohm in all).
test kit-5.5 {R27 within 0.1 % of the kit's own body: tt 0.35, tt 2.85, ss 2.85} -body {
    lmap {run case corner} {tt_0p35 temp_w0p35 tt tt_2p85 temp_w2p85 tt ss_2p85 temp_w2p85 ss} {
        set mine [dict get [kit_values [kit_output $run $case $corner $kbody] R27] R27]
        set kits [dict get [kit_values [kit_output ${run}_kit $case $corner ""] R27] R27]
        kit_within "$run R27" $mine $kits 0.001
    }
} -result {ok ok ok}

# Hand: the kit's body is flat; only the heads move, their R/R27 1.0035
# at 0 C and 0.8954 at 100 C, so R(100)/R(0) = 1 - 0.0062 x (1.0035 -
# 0.8954) = 0.99933 at 2.85 um and 0.99984 at 0.35 um. The case shows
# why the corrected body exists.
test kit-5.6 {the kit's own body: R(100)/R(0) within 0.1 % of 1 at 0.35 and 2.85 um (flat)} -body {
    lmap {run case} {tt_0p35_kit temp_w0p35 tt_2p85_kit temp_w2p85} {
        set v [kit_values [kit_output $run $case tt ""] {R0 R100}]
        kit_within "$run R100/R0" [expr {[dict get $v R100] / [dict get $v R0]}] 1.0 0.001
    }
} -result {ok ok}

# ----------------------------------------------------------------------------
#  Runs: thermal noise
# ----------------------------------------------------------------------------

# Hand: sqrt(4kTR), k = 1.380649e-23 J/K, T = 300.15 K, 4kT = 1.6576e-20
# J; for the 2.85 x 20 um unit, R27 = 14363 ohm: 15.43 nV/sqrt(Hz). With
# the kit's body only the heads are noisy: sqrt(89.45 / 14363) = 0.079 of
# that, below the tenth allowed.
proc kit_thermal {r} { expr {sqrt(4 * 1.380649e-23 * 300.15 * $r)} }
test kit-6.1 {hand figure: sqrt(4kTR) at 14363 ohm, 27 C, is 15.43 nV/sqrt(Hz)} -body {
    format %.4g [expr {[kit_thermal 14363] * 1e9}]
} -result 15.43
test kit-6.2 {corrected body, 2.85 x 20 um at 1 kHz: noise within 5 % of sqrt(4kTR)} -body {
    set v [kit_values [kit_output tt_noise noise_w2p85 tt $kbody] {R27 FREQ NOISE}]
    dict with v {}
    list [expr {$FREQ == 1000}] [kit_within noise $NOISE [kit_thermal $R27] 0.05]
} -result {1 ok}
test kit-6.3 {the kit's own body: noise below a tenth of sqrt(4kTR) (noiseless)} -body {
    set v [kit_values [kit_output tt_noise_kit noise_w2p85 tt ""] {R27 FREQ NOISE}]
    dict with v {}
    set ratio [expr {$NOISE / [kit_thermal $R27]}]
    list [expr {$FREQ == 1000}] [expr {$ratio < 0.1 ? "ok" : "noise is $ratio of sqrt(4kTR)"}]
} -result {1 ok}

# ----------------------------------------------------------------------------
#  Runs that must fail
# ----------------------------------------------------------------------------

test kit-7.1 {a deck calling a width subcircuit that does not exist fails the run} -body {
    kit_run bad_subckt bad_subckt tt $kbody
} -returnCodes error -match glob -result {kit_run bad_subckt: ngspice failed*}
test kit-7.2 {a figure printed empty, as ngspice echoes a missing vector, fails} -body {
    kit_values "R27 = 14363.5\nNOISE = \n" {R27 NOISE}
} -returnCodes error -result {no figure NOISE in the ngspice output}
test kit-7.3 {a figure that is absent or not a plain number fails} -body {
    list [catch {kit_values "R27 = 14363.5\n" {R27 R0}}] \
        [catch {kit_values "R27 = nan\n" {R27}}] \
        [catch {kit_values "R27 = 1.4e4x\n" {R27}}] \
        [kit_values "R27 = 1.43635e+04\nR0 = 153448\n" {R27 R0}]
} -result {1 1 1 {R27 14363.5 R0 153448.0}}

# ----------------------------------------------------------------------------
#  MiM capacitance per area
# ----------------------------------------------------------------------------

# Copied kit tree $kt_out/kit/NAME: the library LIB (a case file, or "" for
# the kit's sky130.lib.spice) and the case LIN as the typical passive
# corner file; returns the folder to set PDK_ROOT to.
proc kit_tree {name lib lin} {
    global kcases kout
    set root [file join $kout $name]
    set combined [file join $root sky130A libs.tech combined]
    file delete -force $root
    file mkdir [file join $combined rescap]
    if {$lib eq ""} {
        file copy [file join [kit::root] sky130.lib.spice] $combined
    } else {
        file copy [file join $kcases $lib] [file join $combined sky130.lib.spice]
    }
    if {$lin ne ""} {
        file copy [file join $kcases $lin] [file join $combined rescap res_typical__cap_typical__lin.spice]
    }
    return $root
}
# kit::camimc CORNER with PDK_ROOT at a copied tree, put back after
proc kit_camimc_in {root corner} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        kit::camimc $corner
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Typed from the kit's passive corner files, line 4 of each:
#   rescap/res_typical__cap_typical__lin.spice  camimc=  2.00e-15   (tt, sf, fs)
#   rescap/res_high__cap_high__lin.spice        camimc=  2.231e-15  (ss)
#   rescap/res_low__cap_low__lin.spice          camimc=  1.778e-15  (ff)
test kit-8.1 {camimc: tt, sf, fs 2.00e-15, ss 2.231e-15, ff 1.778e-15 F/um^2} -body {
    lmap {corner want} {tt 2.00e-15 ss 2.231e-15 ff 1.778e-15 sf 2.00e-15 fs 2.00e-15} {
        set v [kit::camimc $corner]
        expr {$v == $want ? "ok" : "$corner: $v, not $want"}
    }
} -result {ok ok ok ok ok}
test kit-8.2 {camimc: ss above tt above ff} -body {
    expr {[kit::camimc ss] > [kit::camimc tt] && [kit::camimc tt] > [kit::camimc ff]}
} -result 1
test kit-8.3 {camimc at an unknown corner fails} -body {
    kit::camimc xx
} -returnCodes error -match glob -result {kit::head: unknown corner 'xx'*}
test kit-8.4 {a copied kit whose typical passive file has no camimc: error names the file} -body {
    kit_camimc_in [kit_tree tree_no_camimc "" lin_no_camimc.spice] tt
} -returnCodes error -match glob -result {kit::camimc: *tree_no_camimc/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice gives no camimc}
test kit-8.5 {a negative camimc fails, naming the file and line 3} -body {
    kit_camimc_in [kit_tree tree_negative "" lin_camimc_negative.spice] sf
} -returnCodes error -match glob -result {kit::camimc: *tree_negative/*/rescap/res_typical__cap_typical__lin.spice line 3: camimc '-2.00e-15' is not a positive number}
test kit-8.6 {a library whose tt loads two passive files, sf none: both fail} -body {
    set root [kit_tree tree_lin_count lib_lin_count.spice ""]
    list [catch {kit_camimc_in $root tt} m1] $m1 [catch {kit_camimc_in $root sf} m2] $m2
} -result {1 {kit::camimc: the models at tt load 2 passive corner files, need 1} 1 {kit::camimc: the models at sf load 0 passive corner files, need 1}}
# A '*' line is a comment to ngspice: the value loaded is the live 2.00e-15
test kit-8.7 {an old camimc in a comment line above the live one is not taken} -body {
    kit_camimc_in [kit_tree tree_comment "" lin_camimc_comment.spice] tt
} -result 2.00e-15
test kit-8.8 {PDK_ROOT is put back after a run in a copied tree} -body {
    set saved $env(PDK_ROOT)
    catch {kit_camimc_in [kit_tree tree_restore "" lin_no_camimc.spice] tt}
    expr {$env(PDK_ROOT) eq $saved}
} -result 1
