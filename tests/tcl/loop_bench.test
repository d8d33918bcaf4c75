# ============================================================================
#  loop_bench.test -- tests of the loop bench of kc_bandgap
# ============================================================================
#
# benches/bandgap.tcl loop run as signoff runs a command bench, as in
# bandgap_bench.test, on loops of ideal elements (tests/cases/benches/
# loop_*.spice) against figures computed here by bisection, on cases just
# past each void, on tables and on the forced offset's rewrite. One run
# on the project's cells at tt 27 C is started when this file is read.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches bandgap.tcl]

set lb_cases  [file join $kt_root tests cases benches]
set lb_out    [file normalize [file join $kt_out loop]]
set lb_script [file join $kt_root benches bandgap.tcl]
file delete -force $lb_out
file mkdir $lb_out

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

proc lb_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc lb_read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Header of a run: ideal cases .temp and .param vdd alone; kit cases the
# models of kit.tcl's head at tt with the kit's own body and a seed
proc lb_header {dir kind} {
    global kt_root
    set text ""
    if {$kind eq "kit"} {
        set text [exec [info nameofexecutable] [file join $kt_root benches kit.tcl] head tt -body ""]
        append text "\n.option seed=1\n"
    }
    append text ".temp 27\n.param vdd=1.8\n"
    return [lb_write [file join $dir header.sp] $text]
}

# Made-up SIGNOFF_* environment of a run in folder dir
proc lb_environment {dir netlist kind} {
    return [dict create \
        SIGNOFF_HEADER  [lb_header $dir $kind] \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     [file join $dir run] \
        SIGNOFF_CORNER  tt \
        SIGNOFF_PROCESS tt \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_TEMP    27 \
        SIGNOFF_SEED    ""]
}

# Starts BENCH in $lb_out/NAME/run on netlist, header of kind ideal or kit
proc lb_start {name bench netlist {kind ideal}} {
    global lb_out lb_script lb_jobs kt_root
    set dir [file join $lb_out $name]
    file mkdir [file join $dir run]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env [lb_environment $dir $netlist $kind]
    set old [pwd]
    cd $kt_root
    try {
        set chan [open |[list [info nameofexecutable] $lb_script $bench 2>@1] r]
    } finally {
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set lb_jobs($name) [list chan $chan dir $dir]
}

# Waits for run NAME; returns {status output}
proc lb_result {name} {
    global lb_jobs
    set job $lb_jobs($name)
    if {[dict exists $job result]} { return [dict get $job result] }
    set chan [dict get $job chan]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    lb_write [file join [dict get $job dir] output.txt] $out
    dict set lb_jobs($name) result [list $status $out]
    return [list $status $out]
}

# Lines of the form 'name = number', as a dict
proc lb_figures {out} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    return $figures
}

# The loop bench on case file CASE.spice; returns {status output}
proc lb_case {case} {
    global lb_cases
    lb_start $case loop [file join $lb_cases $case.spice]
    return [lb_result $case]
}

# Status, figure count and whether the output matches pattern, of a void
proc lb_void {case pattern} {
    lassign [lb_case $case] status out
    list $status [dict size [lb_figures $out]] [regexp -line $pattern $out]
}

# Whether a run's pm_deg is within 1 deg and ugf_khz within 2 % of the
# hand figures {f margin}, f in Hz
proc lb_near {out hand} {
    lassign $hand f margin
    set figures [lb_figures $out]
    if {[lsort [dict keys $figures]] ne {pm_deg ugf_khz}} { return "figures: $figures" }
    set pm [dict get $figures pm_deg]
    set ugf [expr {[dict get $figures ugf_khz] * 1e3}]
    list [expr {abs($pm - $margin) < 1.0}] [expr {abs($ugf / $f - 1) < 0.02}]
}

# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------

# A SPICE value with its suffix
proc lb_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> v s]} {
        error "not a value: '$text'"
    }
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    return [expr {$v * [dict get $scale [string tolower $s]]}]
}

# Values of the G, R and C elements of a case file, by name in capitals
proc lb_elements {case} {
    global lb_cases
    set out [dict create]
    foreach l [split [lb_read [file join $lb_cases $case.spice]] \n] {
        if {[regexp -nocase {^([GRC]\S*)\s.*\s(\S+)\s*$} $l -> name value]} {
            dict set out [string toupper $name] [lb_number $value]
        }
    }
    return $out
}

# Two-pole loop of a case: {A0 f1 f2} with the load on both sides taken
# in, f2 "" without CLD
proc lb_two_pole {e} {
    set rp [expr {[dict get $e RO] * [dict get $e RL] / ([dict get $e RO] + [dict get $e RL])}]
    set a0 [expr {[dict get $e G1] * [dict get $e R1] * [dict get $e G2] * $rp}]
    set f1 [expr {1 / (2 * acos(-1) * [dict get $e R1] * [dict get $e C1])}]
    set f2 [expr {[dict exists $e CLD] ? 1 / (2 * acos(-1) * $rp * [dict get $e CLD]) : ""}]
    return [list $a0 $f1 $f2]
}

# |T| and 180 + phase of T = A0/((1 + s/p1)(1 + s/p2)) at f
proc lb_two_pole_at {poles f} {
    lassign $poles a0 f1 f2
    set x2 [expr {$f2 eq "" ? 0.0 : $f / $f2}]
    set x1 [expr {$f / $f1}]
    set magnitude [expr {$a0 / sqrt((1 + $x1 * $x1) * (1 + $x2 * $x2))}]
    set margin [expr {180 - (atan($x1) + atan($x2)) * 180 / acos(-1)}]
    return [list $magnitude $margin]
}

# Crossover of a two-pole loop by bisection on |T| = 1 in log f between
# 1 Hz and 1 GHz: {f margin}
proc lb_two_pole_crossing {case} {
    set poles [lb_two_pole [lb_elements $case]]
    set lo 0.0
    set hi 9.0
    for {set i 0} {$i < 80} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex [lb_two_pole_at $poles [expr {10 ** $mid}]] 0] > 1} { set lo $mid } else { set hi $mid }
    }
    set f [expr {10 ** $lo}]
    return [list $f [lindex [lb_two_pole_at $poles $f] 1]]
}

# Complex numbers as {re im}
proc lb_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc lb_mul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc lb_inv {a} {
    lassign $a p q
    set d [expr {$p * $p + $q * $q}]
    list [expr {$p / $d}] [expr {-$q / $d}]
}
proc lb_scale {k a} { list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}] }

# T at f of the two-path cases, node by node. Main path: G1 into
# R1 || C1, G5 into R5 || C5, G2 out of OTA_OUT; second path: G3 into
# R2 || C2 loaded by C3 in series with R3, G4 into OTA_OUT from R3. Both
# give a Thevenin source -a v(GATE_BUS) behind RO, into RL || CLD.
proc lb_two_path_at {e f} {
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    foreach k {G1 R1 C1 G5 R5 C5 G2 G3 R2 C2 C3 R3 G4 RO RL CLD} { set $k [dict get $e $k] }
    set z1 [lb_inv [lb_add [list [expr {1 / $R1}] 0] [lb_scale $C1 $s]]]
    set z5 [lb_inv [lb_add [list [expr {1 / $R5}] 0] [lb_scale $C5 $s]]]
    set a1 [lb_scale [expr {$G1 * $G5 * $G2 * $RO}] [lb_mul $z1 $z5]]
    set series [lb_add [list $R3 0] [lb_inv [lb_scale $C3 $s]]]
    set z2 [lb_inv [lb_add [lb_add [list [expr {1 / $R2}] 0] [lb_scale $C2 $s]] [lb_inv $series]]]
    set a2 [lb_scale [expr {$G3 * $G4 * $RO * $R3}] [lb_mul $z2 [lb_inv $series]]]
    set rp [expr {$RO * $RL / ($RO + $RL)}]
    set load [lb_scale [expr {$RL / ($RO + $RL)}] [lb_inv [lb_add {1 0} [lb_scale [expr {$rp * $CLD}] $s]]]]
    return [lb_mul [lb_add $a1 $a2] $load]
}

# Every point where |T| of a two-path case falls through 1, from a scan of
# 200 points a decade and bisection: {f margin} each, the phase followed
# from 1 Hz in steps of the scan
proc lb_two_path_crossings {case} {
    set e [lb_elements $case]
    set out {}
    set previous [lb_two_path_at $e 1.0]
    set phase [expr {atan2([lindex $previous 1], [lindex $previous 0])}]
    for {set k 1} {$k <= 1800} {incr k} {
        set t [lb_two_path_at $e [expr {10 ** ($k / 200.0)}]]
        set step [lb_mul $t [lb_inv $previous]]
        set next [expr {$phase + atan2([lindex $step 1], [lindex $step 0])}]
        if {hypot([lindex $previous 0], [lindex $previous 1]) > 1 && hypot([lindex $t 0], [lindex $t 1]) <= 1} {
            set lo [expr {($k - 1) / 200.0}]
            set hi [expr {$k / 200.0}]
            for {set i 0} {$i < 60} {incr i} {
                set mid [expr {($lo + $hi) / 2}]
                set m [lb_two_path_at $e [expr {10 ** $mid}]]
                if {hypot([lindex $m 0], [lindex $m 1]) > 1} { set lo $mid } else { set hi $mid }
            }
            set f [expr {10 ** $lo}]
            set m [lb_mul [lb_two_path_at $e $f] [lb_inv $previous]]
            set at [expr {$phase + atan2([lindex $m 1], [lindex $m 0])}]
            lappend out [list $f [expr {180 + $at * 180 / acos(-1)}]]
        }
        set phase $next
        set previous $t
    }
    return $out
}

# ----------------------------------------------------------------------------
#  The project's cells at tt 27 C, started first
# ----------------------------------------------------------------------------

file mkdir [file join $lb_out netlist_real]
set lb_real [lb_write [file join $lb_out netlist_real netlist.spice] \
    "[lb_read [file join $kt_root cells kc_bandgap.spice]]\n[lb_read [file join $kt_root cells kc_bandgap_open.spice]]\n"]
lb_start real loop $lb_real kit

# ----------------------------------------------------------------------------
#  Hand figures of the two-pole case
# ----------------------------------------------------------------------------

test loop_bench-1.1 {two-pole case: A0 = 1000, p1 at 318.31 Hz, p2 at 795.77 kHz, from its elements} -body {
    lassign [lb_two_pole [lb_elements loop_two_pole]] a0 f1 f2
    list [format %.3f $a0] [format %.2f $f1] [format %.2f [expr {$f2 / 1e3}]]
} -result {1000.000 318.31 795.77}
test loop_bench-1.2 {two-pole case by bisection: crossover 298.08 kHz, margin 69.53 deg} -body {
    lassign [lb_two_pole_crossing loop_two_pole] f margin
    list [format %.2f [expr {$f / 1e3}]] [format %.2f $margin]
} -result {298.08 69.53}
test loop_bench-1.3 {two-pole case: the voltage ratio alone, a + RO/ZL, is 4.7 dB at the crossover, not 0 dB} -body {
    set e [lb_elements loop_two_pole]
    lassign [lb_two_pole_crossing loop_two_pole] f
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set a [lb_scale [expr {[dict get $e G1] * [dict get $e R1] * [dict get $e G2] * [dict get $e RO]}] \
        [lb_inv [lb_add {1 0} [lb_scale [expr {[dict get $e R1] * [dict get $e C1]}] $s]]]]
    set zo_zl [lb_scale [expr {[dict get $e RO] / [dict get $e RL]}] \
        [lb_add {1 0} [lb_scale [expr {[dict get $e RL] * [dict get $e CLD]}] $s]]]
    set tv [lb_add $a $zo_zl]
    format %.1f [expr {20 * log10(hypot([lindex $tv 0], [lindex $tv 1]))}]
} -result 4.7
test loop_bench-1.4 {the two-path evaluator, its second path and second pole left out, gives |T| = 1 at the two-pole crossover} -body {
    set e [lb_elements loop_two_pole]
    lassign [lb_two_pole_crossing loop_two_pole] f
    set poles [lb_two_pole $e]
    # the main path of the two-path form with G5 R5 = 1 and no second path
    dict set e G5 1.0
    dict set e R5 1.0
    dict set e C5 0.0
    dict set e G3 0.0
    dict set e R2 1.0
    dict set e C2 0.0
    dict set e C3 1.0
    dict set e R3 1.0
    dict set e G4 0.0
    set t [lb_two_path_at $e $f]
    list [format %.6f [expr {hypot([lindex $t 0], [lindex $t 1])}]] \
        [format %.6f [lindex [lb_two_pole_at $poles $f] 0]]
} -result {1.000000 1.000000}

# ----------------------------------------------------------------------------
#  The two-pole case on the bench
# ----------------------------------------------------------------------------

test loop_bench-2.1 {two-pole case: pm within 1 deg and crossover within 2 % of the hand figures} -body {
    lassign [lb_case loop_two_pole] status out
    list $status {*}[lb_near $out [lb_two_pole_crossing loop_two_pole]]
} -result {0 1 1}
test loop_bench-2.2 {two-pole case: the deck holds the open cell, the probe and the open cell's guard probe} -body {
    set dir [file join $lb_out loop_two_pole run]
    set deck [lb_read [file join $dir loop.sp]]
    list [regexp -line {^XDUT VDD 0 VREF OTA_OUT GATE_BUS kc_bandgap_open$} $deck] \
        [regexp -line {^VPRB GATE_BUS OTA_OUT DC 0 AC 0$} $deck] \
        [regexp -line {^IPRB 0 OTA_OUT DC 0 AC 0$} $deck] \
        [regexp -line {^let bg_ptat = v\(xdut\.n4\) - v\(xdut\.e2\)$} $deck] \
        [regexp {\nop\n(?:[^\n]*\n)*alter @vprb\[acmag\]=1\nac dec 20 1 1e9\n} $deck] \
        [lsort [glob -tails -directory $dir *]]
} -result {1 1 1 1 1 {kc_res_xhigh_po.spice loop.log loop.sp loop_ac.txt loop_op.txt}}
test loop_bench-2.3 {two-pole case: guards and crossings are printed on lines not in 'name = number' form} -body {
    lassign [lb_result loop_two_pole] status out
    set lines [split [string trim $out] \n]
    list [llength [lsearch -all -regexp $lines {^\S+ = \S+$}]] \
        [llength [lsearch -all -regexp $lines {^guards at op: VREF 0\.60000 V, PTAT 50\.000 mV}]] \
        [llength [lsearch -all -regexp $lines {^note: \|T\| falls through 0 dB at 297\.\d+ kHz \(margin 69\.\d+ deg\)$}]]
} -result {2 1 1}
test loop_bench-2.4 {probe's orientation swapped: the bench voids on the gain at 1 Hz (-6.0 dB), no margin} -body {
    lb_void loop_two_pole_swapped {^bandgap loop: void: \|T\| is -6\.0\d+ dB at 1 Hz, at or below 0 dB}
} -result {1 0 1}
test loop_bench-2.5 {the vref bench still places kc_bandgap and its inner guard probe} -body {
    lb_start vref_placement vref [file join $lb_cases vref_divider.spice]
    lassign [lb_result vref_placement] status out
    set deck [lb_read [file join $lb_out vref_placement run vref.sp]]
    list $status [lb_figures $out] [regexp -line {^XDUT VDD 0 VREF kc_bandgap$} $deck] \
        [regexp -line {^let bg_ptat = v\(xdut\.x1\.n4\) - v\(xdut\.x1\.e2\)$} $deck] \
        [regexp {VPRB|IPRB|acmag} $deck]
} -result {0 {vref_mv 600.0000} 1 1 0}

# ----------------------------------------------------------------------------
#  Voids, each with a case just inside
# ----------------------------------------------------------------------------

test loop_bench-3.1 {A0 = 0.99 (-0.087 dB at 1 Hz) voids} -body {
    lb_void loop_gain_below {^bandgap loop: void: \|T\| is -0\.087 dB at 1 Hz, at or below 0 dB}
} -result {1 0 1}
test loop_bench-3.2 {A0 = 1.01 reads the hand figures (crossover 45 Hz, margin 171.9 deg)} -body {
    lassign [lb_case loop_gain_above] status out
    set hand [lb_two_pole_crossing loop_gain_above]
    list $status {*}[lb_near $out $hand] [format %.1f [lindex $hand 0]] [format %.1f [lindex $hand 1]]
} -result {0 1 1 45.1 171.9}
test loop_bench-3.3 {a positive-feedback loop at DC (phase 180 deg) voids} -body {
    lb_void loop_positive {^bandgap loop: void: the phase of T is 179\.\d+ deg at 1 Hz, more than 45 deg from 0}
} -result {1 0 1}
test loop_bench-3.4 {phase -46.9 deg at 1 Hz voids} -body {
    lb_void loop_dc_phase_past {^bandgap loop: void: the phase of T is -46\.[89]\d deg at 1 Hz, more than 45 deg from 0}
} -result {1 0 1}
test loop_bench-3.5 {phase -43.3 deg at 1 Hz reads the hand figures} -body {
    lassign [lb_case loop_dc_phase_inside] status out
    set hand [lb_two_pole_crossing loop_dc_phase_inside]
    set margin [lindex [lb_two_pole_at [lb_two_pole [lb_elements loop_dc_phase_inside]] 1.0] 1]
    list $status {*}[lb_near $out $hand] [format %.1f [expr {$margin - 180}]]
} -result {0 1 1 -43.3}
test loop_bench-3.6 {|T| of +1.1 dB at 1 GHz, the last point, voids} -body {
    lb_void loop_gain_at_1ghz {^bandgap loop: void: \|T\| is still 1\.1\d+ dB at 1e\+09 Hz}
} -result {1 0 1}
test loop_bench-3.7 {|T| of -0.57 dB at 1 GHz reads the hand figures (crossover 936 MHz)} -body {
    lassign [lb_case loop_gain_at_1ghz_inside] status out
    set hand [lb_two_pole_crossing loop_gain_at_1ghz_inside]
    list $status {*}[lb_near $out $hand] [format %.0f [expr {[lindex $hand 0] / 1e6}]]
} -result {0 1 1 936}
test loop_bench-3.8 {PTAT 19.9 mV under the .ac voids on the current floor} -body {
    lb_void loop_guard_floor {^guard failed: current floor: PTAT below 20 mV: 19\.900 mV at op$}
} -result {1 0 1}
test loop_bench-3.9 {no loop at all (T = 0): ngspice's error voids the run, named from its log} -body {
    lb_void loop_no_loop {^bandgap loop: void: loop: ngspice: .*db.*see loop\.log$}
} -result {1 0 1}

# ----------------------------------------------------------------------------
#  Two crossings: the least margin
# ----------------------------------------------------------------------------

test loop_bench-4.1 {two crossings by hand: margins 56.5 and 145.4 deg, then 89.5 and 61.4 deg} -body {
    set out {}
    foreach case {loop_two_crossings_first loop_two_crossings_second} {
        lappend out [lmap c [lb_two_path_crossings $case] { format %.1f [lindex $c 1] }]
    }
    set out
} -result {{56.5 145.4} {89.5 61.4}}
test loop_bench-4.2 {the first crossing's margin the lesser: the bench reads it, and lists both} -body {
    lassign [lb_case loop_two_crossings_first] status out
    lassign [lb_two_path_crossings loop_two_crossings_first] first second
    list $status {*}[lb_near $out $first] [regexp -line {^note: \|T\| falls through 0 dB at [^,]*, [^,]*$} $out]
} -result {0 1 1 1}
test loop_bench-4.3 {the second crossing's margin the lesser: the bench reads it, and lists both} -body {
    lassign [lb_case loop_two_crossings_second] status out
    lassign [lb_two_path_crossings loop_two_crossings_second] first second
    list $status {*}[lb_near $out $second] [regexp -line {^note: \|T\| falls through 0 dB at [^,]*, [^,]*$} $out]
} -result {0 1 1 1}
test loop_bench-4.4 {loop_margin: unequal margins in both orders give the least and where it falls} -body {
    set later   {{1 20 0} {10 -20 -100} {100 20 -100} {1000 -20 -160}}
    set earlier {{1 20 0} {10 -20 -260} {100 20 -100} {1000 -20 -100}}
    lmap rows [list $later $earlier] {
        lassign [bandgap::loop_margin $rows] margin f crossings
        list [format %.3f $margin] [format %.4f $f] [llength $crossings]
    }
} -result {{50.000 316.2278 2} {50.000 3.1623 2}}
test loop_bench-4.5 {loop_margin: a rise through 0 dB is no crossing} -body {
    lassign [bandgap::loop_margin {{1 20 0} {10 -20 -90} {100 20 -170} {1000 0 -100}}] margin f crossings
    list [format %.3f $margin] [lmap c $crossings { format %.4f [lindex $c 0] }]
} -result {80.000 {3.1623 1000.0000}}
test loop_bench-4.6 {loop_margin: 0 dB at the first point fails, 0.001 dB does not} -body {
    list [catch {bandgap::loop_margin {{1 0 0} {10 -20 -90}}} msg] [string match "*at or below 0 dB*" $msg] \
        [catch {bandgap::loop_margin {{1 0.001 0} {10 -20 -90}}}]
} -result {1 1 0}
test loop_bench-4.7 {loop_margin: phase 45 deg from 0 at the first point passes, 45.001 either way fails} -body {
    list [catch {bandgap::loop_margin {{1 20 -45} {10 -20 -90}}}] \
        [catch {bandgap::loop_margin {{1 20 45} {10 -20 -90}}}] \
        [catch {bandgap::loop_margin {{1 20 -45.001} {10 -20 -90}}}] \
        [catch {bandgap::loop_margin {{1 20 45.001} {10 -20 -90}}}]
} -result {0 0 1 1}
test loop_bench-4.8 {loop_margin: 0 dB at the last point is a crossing there, 0.001 dB fails} -body {
    lassign [bandgap::loop_margin {{1 20 0} {10 0 -90}}] margin f
    list [format %.3f $margin] [format %g $f] [catch {bandgap::loop_margin {{1 20 0} {10 0.001 -90}}} msg] \
        [string match "*still 0.001 dB*" $msg]
} -result {90.000 10 1 1}
test loop_bench-4.9 {loop_margin: one row, a short row and a frequency that does not rise fail} -body {
    list [catch {bandgap::loop_margin {{1 20 0}}}] \
        [catch {bandgap::loop_margin {{1 20 0} {10 -20}}}] \
        [catch {bandgap::loop_margin {{1 20 0} {1 -20 -90}}}] \
        [catch {bandgap::loop_margin {{10 20 0} {1 -20 -90}}}]
} -result {1 1 1 1}

test loop_bench-4.10 {loop_margin: a phase past -180 deg at the crossing gives a negative margin, not a wrapped one} -body {
    format %.3f [lindex [bandgap::loop_margin {{1 20 0} {10 -20 -400}}] 0]
} -result -20.000

# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

# A loop-gain table as wrdata writes it, 181 rows from 1 Hz to 1 GHz;
# header and edit {row text} change it
proc lb_table {name {header " frequency tl_db tl_phase"} {edit {}}} {
    global lb_out
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend rows [format " %.10e %.10e %.10e" [expr {10 ** ($k / 20.0)}] [expr {60 - $k / 2.0}] [expr {-$k / 2.0}]]
    }
    foreach {k text} $edit {
        if {$text eq ""} { set rows [lreplace $rows $k $k] } else { lset rows $k $text }
    }
    return [lb_write [file join $lb_out $name.txt] "$header\n[join $rows \n]\n"]
}

test loop_bench-5.1 {a whole table reads: 181 rows, 1 Hz to 1 GHz} -body {
    set rows [bandgap::read_ac [lb_table table_good]]
    list [llength $rows] [lindex $rows 0 0] [format %g [lindex $rows end 0]]
} -result {181 1.0 1e+09}
test loop_bench-5.2 {a table a row short, or cut inside a row, fails} -body {
    list [catch {bandgap::read_ac [lb_table table_short " frequency tl_db tl_phase" {180 ""}]} a] \
        [string match "*180 rows, need 181*" $a] \
        [catch {bandgap::read_ac [lb_table table_cut " frequency tl_db tl_phase" {90 " 3.1622776602e+04 1.5e+01"}]} b] \
        [string match "*line 92: 2 values, need 3*" $b]
} -result {1 1 1 1}
test loop_bench-5.3 {a garbled value, a wrong header and a missing table fail} -body {
    list [catch {bandgap::read_ac [lb_table table_nan " frequency tl_db tl_phase" {10 " 1.0e+00 nan -1.0e+00"}]}] \
        [catch {bandgap::read_ac [lb_table table_header " frequency tl_phase tl_db"]}] \
        [catch {bandgap::read_ac [lb_table table_scale " temp-sweep tl_db tl_phase"]}] \
        [catch {bandgap::read_ac [file join $lb_out no_such_table.txt]}]
} -result {1 1 1 1}
test loop_bench-5.4 {a table that does not start at 1 Hz or end at 1 GHz fails} -body {
    list [catch {bandgap::read_ac [lb_table table_start " frequency tl_db tl_phase" {0 " 2.0e+00 6.0e+01 0.0e+00"}]} a] \
        [string match "*first frequency 2 Hz, need 1 Hz*" $a] \
        [catch {bandgap::read_ac [lb_table table_stop " frequency tl_db tl_phase" {180 " 9.0e+08 -3.0e+01 -9.0e+01"}]} b] \
        [string match "*last frequency 9e+08 Hz, need 1e+09 Hz*" $b]
} -result {1 1 1 1}
test loop_bench-5.5 {a table whose frequencies do not rise fails in loop_margin} -body {
    set rows [bandgap::read_ac [lb_table table_order " frequency tl_db tl_phase" {50 " 1.0e+02 3.5e+01 -2.5e+01"}]]
    list [catch {bandgap::loop_margin $rows} msg] [string match "*row 51: 100 Hz does not rise*" $msg]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Forced offset
# ----------------------------------------------------------------------------

test loop_bench-6.1 {offset: XA1_* gates of kc_bandgap_open move to TAP3_OS, VOS_BENCH joins them, nothing else changes} -body {
    set source [file join $lb_cases loop_offset_follower.spice]
    set target [bandgap::offset_netlist $source [file join $lb_out offset_follower.spice] 0.005]
    set before [split [lb_read $source] \n]
    set after [split [lb_read $target] \n]
    set changed {}
    set added {}
    set i 0
    foreach l $after {
        set b [lindex $before $i]
        if {$l eq $b} { incr i; continue }
        if {[string match XA1_* $b] && [lindex $l 0] eq [lindex $b 0]} {
            lappend changed [lrange $l 0 2]
            incr i
        } else {
            lappend added $l
        }
    }
    list $changed $added [expr {$i == [llength $before]}]
} -result {{{XA1_1 VREF TAP3_OS} {XA1_2 VREF TAP3_OS}} {{* bench only: forced offset of A1} {VOS_BENCH TAP3_OS TAP3 DC 0.005}} 1}
test loop_bench-6.2 {offset: VOS_BENCH goes inside kc_bandgap_open, just before its .ends} -body {
    set after [split [lb_read [file join $lb_out offset_follower.spice]] \n]
    set k [lsearch $after "VOS_BENCH*"]
    lindex $after [expr {$k + 1}]
} -result {.ends kc_bandgap_open}
test loop_bench-6.3 {offset: a netlist without XA1_ lines fails, and writes nothing} -body {
    set target [file join $lb_out offset_none.spice]
    list [catch {bandgap::offset_netlist [file join $lb_cases loop_two_pole.spice] $target 0.005} msg] \
        [string match "*kc_bandgap_open has no XA1_ line*" $msg] [file exists $target]
} -result {1 1 0}
test loop_bench-6.4 {offset: an XA1_ gate other than TAP3 fails, naming the line} -body {
    list [catch {bandgap::offset_netlist [file join $lb_cases loop_offset_wrong_gate.spice] \
        [file join $lb_out offset_gate.spice] 0.005} msg] [string match "*line 11: the gate of XA1_2 is 'TAP4', not TAP3*" $msg]
} -result {1 1}
test loop_bench-6.5 {offset: no kc_bandgap_open, one never closed, or an offset that is not a number fails} -body {
    set open [lb_write [file join $lb_out unclosed.spice] ".subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS\nXA1_1 D TAP3 S B ideal_unit\n"]
    list [catch {bandgap::offset_netlist [file join $lb_cases vref_divider.spice] [file join $lb_out offset_a.spice] 0.005}] \
        [catch {bandgap::offset_netlist $open [file join $lb_out offset_b.spice] 0.005} msg] \
        [string match "*never closed*" $msg] \
        [catch {bandgap::offset_netlist [file join $lb_cases loop_offset_follower.spice] [file join $lb_out offset_c.spice] 5mV}]
} -result {1 1 1 1}

# vref bench in this interpreter with bandgap::offset set, in folder NAME
proc lb_offset_run {name offset} {
    global lb_out lb_cases kt_root
    set dir [file join $lb_out $name]
    file mkdir [file join $dir run]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env [lb_environment $dir [file join $lb_cases loop_offset_follower.spice] ideal]
    set old [pwd]
    cd $kt_root
    set bandgap::offset $offset
    try {
        lassign [bandgap::main vref] status lines
    } finally {
        set bandgap::offset 0
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set deck [lb_read [file join $dir run vref.sp]]
    list $status [lb_figures [join $lines \n]] [regexp {offset_netlist\.spice} $deck]
}
test loop_bench-6.6 {offset: +5 mV raises A1's gate, so the follower reads 605 mV; -5 mV reads 595 mV} -body {
    list [lb_offset_run offset_plus 0.005] [lb_offset_run offset_minus -0.005]
} -result {{0 {vref_mv 605.0000} 1} {0 {vref_mv 595.0000} 1}}
test loop_bench-6.7 {offset 0 includes the netlist itself: 600 mV} -body {
    lb_offset_run offset_zero 0
} -result {0 {vref_mv 600.0000} 0}

# ----------------------------------------------------------------------------
#  The project's cells at tt 27 C, kit models
# ----------------------------------------------------------------------------

test loop_bench-7.1 {kc_bandgap_open: pm 55 to 135 deg, crossover 50 kHz to 5 MHz} -body {
    lassign [lb_result real] status out
    set figures [lb_figures $out]
    if {$status != 0 || [lsort [dict keys $figures]] ne {pm_deg ugf_khz}} { error "status $status, output:\n$out" }
    set pm [dict get $figures pm_deg]
    set ugf [dict get $figures ugf_khz]
    list [expr {$pm > 55 && $pm < 135}] [expr {$ugf > 50 && $ugf < 5000}]
} -result {1 1}

# Every run ended, its output kept in its folder
foreach lb_name [array names lb_jobs] { lb_result $lb_name }
