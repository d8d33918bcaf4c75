# ============================================================================
#  quantise.tcl -- kc_bandgap's sizes in layout units
# ============================================================================
#
#   tclsh sizing/quantise.tcl ?-fits FITS.tsv? ?-solution FILE? ?-out FILE?
#       ?-report FILE? ?-work DIR? ?-python PY? ?-arrays TSV? ?-set NAME=VALUE ...?
#
# Exit status: 0 the sizes are written; 3 no count choice is feasible (the
# report says why; no sizes are written); 1 any error.

package require Tcl 8.6
set quantise_dir [file dirname [file normalize [info script]]]
set quantise_root [file dirname $quantise_dir]
source [file join $quantise_dir size.tcl]

namespace eval quantise {
    variable defaults {
        tc_band     0.006   {fraction: the TC ratio n_ab (k/q) D / (n_1 |dVEB/dT|) within 1 +- this}
        vref_band   0.01    {fraction: VREF within 600 mV +- this}
        drain_band  0.03    {V: M3's drain within VEB1 +- this}
        n1_max      8       {most units of R1}
        m_max       12      {most units of M1 (and of M2)}
        a_max       3       {most units of Ra (and of Rc)}
        iq_span     1.33    {I_Q searched within its continuous value times or over this}
        iq_points   41      {points of that search}
        candidates  6       {count choices re-solved by the program}
        finger_max  100     {um: widest finger of an OTA device}
        mim_max     30      {um: widest side of a MiM unit}
        grid        0.01    {um: widths and lengths are multiples of this}
        i_max       18.6    {uA: supply at ff, low R, 100 C in the re-solve; 1.4 uA of the row's 20 kept for the start-up, MS5 and the model's error (the schematic drew 6 % more than the program at ff, 100 C)}
    }
    # Devices the program does not size, each with its reason
    variable hand {
        MF  {nfet 1 20 1 4 {low-pass resistor (four long devices on at VDD) from BIAS to A7's gate: a bias mirrored from the gate bus closes a positive loop through A7 whose gain is near one above the main loop's dominant pole}}
        CF  {nfet 20 20 2 1 {NMOS capacitor on A7's gate, its source, drain and body at VSS as A7's are: about 9 pF with A7's own gate and MF some 530 kOhm at tt, 27 C, a pole near 33 kHz, below the loop's crossover of 60 to 180 kHz. A PMOS capacitor to VDD in its place coupled the supply into A7's gate: 48.3 dB of supply rejection at ss, 100 C against 64.3 dB, and VREF some 10 mV off during a 1 ms VDD ramp}}
        MS1 {pfet 0.42 18 1 4 {start-up pull-up of SU, always on: four long devices in series keep its standing current near 0.1 uA. L 18 um, since at ss the kit's pfet_01v8 bin for W 0.42 to 0.55 um has Pclm below zero from about L 20 um, which BSIM4's parameter check calls fatal}}
        MS2 {nfet 2 1 1 1 {start-up release: holds SU low once Q1 conducts (N3 near VEB1)}}
        MS3 {nfet 0.5 20 1 1 {start-up injection: pulls the gate bus down from SU, 1.6 to 3 uA at 1.8 V; one device, since the inner nodes of an off stack float and stall every DC solution}}
        MS4 {nfet 0.5 20 1 1 {start-up: pulls the load mirror's gate down from SU, so that A4 holds X at VDD and A6 cannot hold the gate bus high against MS3 while nothing is biased}}
        MS5 {pfet - - 1 1 {a sliver of M1 beside it (gate on the gate bus, drain at N3), imbalance times M1's width: with the PNPs all but off the dividers set N3 and N4 alike, and mismatch alone held two of 30 samples near VREF 0.26 V; the extra current raises TAP3 over TAP4 there. At 1 % the .op of three of 30 mismatch samples at ss and fs still lands near VREF 0.3 V, an unstable point that transients leave; 2 % removed those three but put the loop bench's .op at tt, 0 C there, and 4 % the one at ss, 0 C, so which runs land there follows the solver's path, and 1 % is kept. A copy of the leg current, it follows VDD as M1 does (a fixed current from a long device moved VREF 4.4 mV from 1.3 to 1.8 V)}}
    }
    # At ss the kit's bins for W 0.42 to 0.55 um and L 8 to 20.2 um have
    # Pclm below zero from about L 18.8 um (nfet_01v8 at W 0.42 um) and
    # L 20 um (pfet_01v8), as has pfet_01v8's bin for W 1 to 3 um (same L)
    # below W 1.04 um. BSIM4's parameter check stops the run there, and
    # with the check off the nfet's operating point can come out NaN. No
    # such device is drawn (checks/modelcheck.tcl runs the check)
    # MB's drain sits some 0.2 V below M1's, and at L_M its DIBL gives it
    # 12 % more current than its width ratio (schematic, tt, 27 C): its
    # width is scaled by mb_scale
    variable mb_scale 0.89
    # MS5's width over M1's
    variable imbalance 0.01
    variable widths {0.35 0.69 1.41 2.85 5.73}
}

# ---- parameters --------------------------------------------------------------

proc quantise::params {settings} {
    variable defaults
    set p [dict create]
    foreach {k v about} $defaults { dict set p $k $v }
    foreach s $settings {
        if {![regexp {^([a-z_0-9]+)=(.+)$} $s -> k v]} { error "quantise: setting '$s' is not NAME=VALUE" }
        if {![dict exists $p $k]} { error "quantise: unknown setting '$k'" }
        if {![string is double -strict $v] || !($v > 0)} { error "quantise: $k = '$v' is not a positive number" }
        dict set p $k $v
    }
    return $p
}

# ---- the core at tt with counts fixed ----------------------------------------

# The core at tt, 27 C for counts c and an emitter current IQ (uA), from
# the fits: the unit resistor R_u (MOhm, from the ptat condition), I_L,
# I_3, VREF, VEB1, M3's drain less VEB1 (V) and the TC ratio at t_tc.
proc quantise::core {c IQ} {
    set T0 300.15
    set D $gp::D
    set k_q $gp::k_q
    set Ru [expr {$k_q * $T0 * $D / ([dict get $c R1] * $IQ)}]
    set S [gp::slope_tc $IQ [dict get $c w_r]]
    set veb [gp::num veb pnp_05v5 tt:27 - $IQ]
    set IL [expr {$IQ + $veb / ([dict get $c Rab] * $Ru)}]
    set I3 [expr {double([dict get $c Mthree]) / [dict get $c M] * $IL}]
    return [dict create Ru $Ru IL $IL I3 $I3 veb $veb \
        vref [expr {$I3 * [dict get $c R3b] * $Ru}] \
        drain [expr {$I3 * [dict get $c R3] * $Ru - $veb}] \
        tc [expr {double([dict get $c Rab]) / [dict get $c R1] * $k_q * $D / $S}]]
}

# Each band at a core point: band -> {value low high inside}; the worst
# share of its band used (0 centred, 1 at an edge, above 1 outside).
proc quantise::bands {pt q} {
    set vref [dict get $gp::params vref]
    set out [dict create]
    set worst 0.0
    foreach {name value centre half} [list \
        tc    [dict get $pt tc]    1.0   [dict get $q tc_band] \
        vref  [dict get $pt vref]  $vref [expr {$vref * [dict get $q vref_band]}] \
        drain [dict get $pt drain] 0.0   [dict get $q drain_band]] {
        set lo [expr {$centre - $half}]
        set hi [expr {$centre + $half}]
        set share [expr {abs($value - $centre) / $half}]
        set worst [expr {max($worst, $share)}]
        dict set out $name [list $value $lo $hi [expr {$value >= $lo && $value <= $hi}]]
    }
    dict set out worst $worst
    return $out
}

# ---- bounded enumeration -----------------------------------------------------

# The two drawn widths nearest the continuous one (in ratio).
proc quantise::near_widths {w} {
    variable widths
    set ranked [lsort -real -index 1 [lmap x $widths { list $x [expr {abs(log($x / $w))}] }]]
    return [lmap x [lrange $ranked 0 1] { lindex $x 0 }]
}

proc quantise::floor_ceil {x} {
    set lo [expr {max(1, int(floor($x)))}]
    return [lsort -unique -integer [list $lo [expr {max(1, int(ceil($x)))}]]]
}

# Count choices whose three bands hold at tt at some I_Q near the
# continuous one: R1 from 1 to n1_max units with R_ab at the floor and
# ceiling of its ratio, Ra from 1 to a_max units, M1 from 1 to m_max
# units with M3 at the floor and ceiling of its ratio, R3b and R3 at the
# floor and ceiling of theirs. Each choice is kept once, at the I_Q that
# centres it best. Returns a list of dicts {counts IQ bands}, best first.
proc quantise::enumerate {sol q} {
    set IQ0 [dict get $sol I_Q]
    set m3 [expr {[dict get $sol W_M3] / [dict get $sol W_M]}]
    set span [dict get $q iq_span]
    set grid [fit::logspace [expr {$IQ0 / $span}] [expr {$IQ0 * $span}] [expr {int([dict get $q iq_points])}]]
    set found [dict create]
    foreach w [quantise::near_widths [dict get $sol W_R]] {
        for {set n1 1} {$n1 <= [dict get $q n1_max]} {incr n1} {
            set probe [dict create w_r $w R1 $n1 Rab 1 Rb 1 R3 1 R3b 1 M 1 Mthree 1]
            set tc1 [dict get [quantise::core $probe $IQ0] tc]
            foreach nab [quantise::floor_ceil [expr {1.0 / $tc1}]] {
                for {set na 1} {$na <= [dict get $q a_max] && $na < $nab} {incr na} {
                    for {set nm 1} {$nm <= [dict get $q m_max]} {incr nm} {
                        foreach n3 [quantise::floor_ceil [expr {$m3 * $nm}]] {
                            set c [dict create w_r $w R1 $n1 Rab $nab Rb [expr {$nab - $na}] M $nm Mthree $n3 R3 1 R3b 1]
                            foreach IQ $grid {
                                set pt [quantise::core $c $IQ]
                                if {abs([dict get $pt tc] - 1) > [dict get $q tc_band]} continue
                                set unitv [expr {[dict get $pt I3] * [dict get $pt Ru]}]
                                foreach nb3 [quantise::floor_ceil [expr {[dict get $gp::params vref] / $unitv}]] {
                                    foreach nr3 [quantise::floor_ceil [expr {[dict get $pt veb] / $unitv}]] {
                                        if {$nr3 <= $nb3} continue
                                        dict set c R3b $nb3
                                        dict set c R3 $nr3
                                        set b [quantise::bands [quantise::core $c $IQ] $q]
                                        if {[dict get $b worst] > 1} continue
                                        if {![dict exists $found $c] || [dict get $b worst] < [dict get $found $c worst]} {
                                            dict set found $c [dict create counts $c IQ $IQ bands $b worst [dict get $b worst]]
                                        }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    # Fewest units first among choices that use less than half of each band
    set out [dict values $found]
    set out [lsort -command quantise::rank $out]
    return $out
}

proc quantise::units {c} {
    return [expr {[dict get $c R1] + 2 * [dict get $c Rab] + [dict get $c R3] + 2 * [dict get $c M] + [dict get $c Mthree]}]
}
proc quantise::rank {a b} {
    set ka [expr {[dict get $a worst] > 0.5}]
    set kb [expr {[dict get $b worst] > 0.5}]
    if {$ka != $kb} { return [expr {$ka - $kb}] }
    set ua [quantise::units [dict get $a counts]]
    set ub [quantise::units [dict get $b counts]]
    if {$ua != $ub} { return [expr {$ua - $ub}] }
    return [expr {[dict get $a worst] < [dict get $b worst] ? -1 : ([dict get $a worst] > [dict get $b worst])}]
}

# The first n choices of a ranked list that differ in more than Ra's
# count (the fewest Ra units of each is kept): Ra alone moves only the
# taps, and the program's area favours the fewest.
proc quantise::pick {ranked n} {
    set out {}
    set seen {}
    foreach cand $ranked {
        set core [dict remove [dict get $cand counts] Rb]
        if {$core in $seen} continue
        lappend seen $core
        lappend out $cand
        if {[llength $out] >= $n} break
    }
    return $out
}

# ---- layout units --------------------------------------------------------------

proc quantise::snap {x grid} {
    return [format %.6g [expr {max($grid, round($x / $grid) * $grid)}]]
}
proc quantise::num {x} { return [format %.6g $x] }

# The sizes file's dict from the re-solved program's values.
proc quantise::sizes {r q} {
    set v [dict get $r values]
    set c [dict get $r counts]
    set g [dict get $q grid]
    set s [dict create array [dict get $r array] N [dict get $r N] ota [dict get $r ota]]
    # Resistors: one unit, its length from the sheet resistance at its width
    set w [dict get $c w_r]
    set Ru [expr {[dict get $v R_1] / [dict get $c R1]}]
    set rsh [posy::eval [gp::rsh [posy::var W_R] tt:27] [dict create W_R $w]]
    dict set s res_w $w
    dict set s res_l [quantise::num [quantise::snap [expr {$Ru * $w / $rsh}] $g]]
    # Nulling resistor: the program's R_z, rounded up (its zero at or below p2)
    set rz [expr {max(1, int(ceil([dict get $v R_z] / $Ru - 1e-9)))}]
    dict set s res [list R1 [dict get $c R1] Ra [expr {[dict get $c Rab] - [dict get $c Rb]}] Rb [dict get $c Rb] \
        Rc [expr {[dict get $c Rab] - [dict get $c Rb]}] Rd [dict get $c Rb] \
        R3a [expr {[dict get $c R3] - [dict get $c R3b]}] R3b [dict get $c R3b] Rz $rz]
    # Transistors: mirror units, OTA fingers of at most finger_max
    set mos {}
    set wu [quantise::snap [expr {[dict get $v W_M] / [dict get $c M]}] $g]
    set lm [quantise::snap [dict get $v L_M] $g]
    lappend mos M1 [list pfet $wu $lm [dict get $c M] 1] M2 [list pfet $wu $lm [dict get $c M] 1] \
        M3 [list pfet $wu $lm [dict get $c Mthree] 1]
    variable mb_scale
    set wb [quantise::snap [expr {$mb_scale * [dict get $v W_M] * [dict get $v I_B] / [dict get $v I_L]}] $g]
    lappend mos MB [list pfet [expr {max($wb, 0.42)}] $lm 1 1]
    foreach {t dev wv lv i} [dict get $r prob transistors] {
        if {![string match A* $t]} continue
        set W [dict get $v $wv]
        set nf [expr {int(ceil($W / [dict get $q finger_max] - 1e-9))}]
        set type [expr {$dev eq "nfet_01v8" ? "nfet" : "pfet"}]
        lappend mos $t [list $type [quantise::snap [expr {$W / $nf}] $g] [quantise::snap [dict get $v $lv] $g] $nf 1]
    }
    variable hand
    variable imbalance
    foreach {t d} $hand {
        if {$t eq "MS5"} {
            lappend mos MS5 [list pfet [quantise::snap [expr {$imbalance * $wu * [dict get $c M]}] $g] $lm 1 1]
        } else {
            lappend mos $t [lrange $d 0 4]
        }
    }
    dict set s mos $mos
    # Miller capacitor: equal square units of at most mim_max a side
    set ca [dict get $r camimc]
    set area [expr {[dict get $v Cc] * 1e-12 / $ca}]
    set n [expr {int(ceil($area / pow([dict get $q mim_max], 2) - 1e-9))}]
    set side [quantise::snap [expr {sqrt($area / $n)}] $g]
    dict set s mim [list Cc [list $side $side $n]]
    return $s
}

# ---- the program with counts fixed --------------------------------------------

# Re-solve the program with a count choice fixed, from the continuous
# solution's point; returns size::program's dict with counts added.
proc quantise::resolve {name table p sol cand q o} {
    set c [dict get $cand counts]
    set pt [quantise::core $c [dict get $cand IQ]]
    dict set c iq0 [dict get $cand IQ]
    dict set c veb0 [dict get $pt veb]
    foreach k {tc_band vref_band drain_band} { dict set c $k [dict get $q $k] }
    # The rounds start at the continuous solution, with Ra / R_ab of the counts
    set start $gp::start
    set gp::start [dict create]
    dict for {k v} $sol { if {[string is double -strict $v]} { dict set gp::start $k $v } }
    dict set gp::start alpha [expr {double([dict get $c Rab] - [dict get $c Rb]) / [dict get $c Rab]}]
    set gp::counts $c
    set status [catch {size::program $name $table $p area $o} r opts]
    set gp::counts {}
    set gp::start $start
    if {$status} { return -options $opts $r }
    dict set r counts $c
    return $r
}

# ---- report ------------------------------------------------------------------

proc quantise::write {path lines} {
    set f [open $path.tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $path.tmp $path
}

proc quantise::sizes_text {s r} {
    variable hand
    set l {}
    lappend l "# Sizes of kc_bandgap in layout units. Generated by sizing/quantise.tcl"
    lappend l "# from sizing/solution.tcl (see docs/quantise.md, the report of the same"
    lappend l "# run); do not edit by hand. Hand adjustments go in the adjustments entry,"
    lappend l "# each with its reason."
    lappend l "# Units: um. mos: NAME {type w l units stack}, one instance a unit, stack"
    lappend l "# devices in series a unit. res: NAME units, each unit a res_xhigh_po of"
    lappend l "# width res_w and length res_l. mim: NAME {w l units}, units in parallel."
    lappend l "# Devices the program does not size:"
    foreach {t d} $hand { lappend l "#   $t: [lindex $d 5]" }
    lappend l "set kc_bandgap_sizes \{"
    foreach k {array N ota res_w res_l} { lappend l [format "    %-7s %s" $k [dict get $s $k]] }
    lappend l "    res \{"
    foreach {k v} [dict get $s res] { lappend l [format "        %-4s %s" $k $v] }
    lappend l "    \}"
    lappend l "    mos \{"
    foreach {k v} [dict get $s mos] {
        lassign $v type w len n st
        lappend l [format "        %-4s {%s %-6s %-5s %-2s %s}" $k $type $w $len $n $st]
    }
    lappend l "    \}"
    lappend l "    mim \{"
    foreach {k v} [dict get $s mim] { lappend l [format "        %-4s {%s}" $k $v] }
    lappend l "    \}"
    lappend l "    adjustments {}"
    lappend l "\}"
    return $l
}

# Groups whose relaxation alone makes an infeasible choice feasible.
proc quantise::causes {r} {
    if {![dict exists $r causes]} { return "" }
    set out {}
    foreach c [dict get $r causes] {
        lappend out [format "%s x %.3g" [lindex $c 0] [lindex $c 1]]
    }
    return [expr {[llength $out] ? [join $out ", "] : "none alone"}]
}

proc quantise::report {path result} {
    set q [dict get $result q]
    set sol [dict get $result sol]
    set L {}
    lappend L "# Quantised sizes of kc_bandgap"
    lappend L ""
    lappend L "Generated by sizing/quantise.tcl (run \"quantise [dict get $result started] UTC\") from"
    lappend L "sizing/solution.tcl and the fits of the last \`make size\`; do not edit by hand."
    lappend L ""
    lappend L "## 1. Method"
    lappend L ""
    lappend L "Every resistor is an integer count of one res_xhigh_po unit, and M1, M2 and M3"
    lappend L "integer counts of one PMOS unit. With the counts fixed the equalities of the"
    lappend L "core become bands: the TC ratio n_ab (k/q) D / (n_1 |dVEB/dT|) within"
    lappend L "[expr {100 * [dict get $q tc_band]}] % of 1, VREF within [expr {100 * [dict get $q vref_band]}] % of 600 mV and M3's drain within"
    lappend L "[expr {1000 * [dict get $q drain_band]}] mV of VEB1. The counts are enumerated (R1 up to [dict get $q n1_max] units, Ra up to"
    lappend L "[dict get $q a_max], M1 up to [dict get $q m_max]; R_ab, M3, R3b and R3 at the floor and ceiling of their"
    lappend L "ratios), each held at tt, 27 C at an I_Q within a factor [dict get $q iq_span] of the"
    lappend L "continuous one. The [dict get $q candidates] choices with the fewest units (among those using"
    lappend L "less than half of every band, if any) are solved again by the whole program"
    lappend L "with the counts fixed, its supply bound at [dict get $q i_max] uA; the feasible one with the"
    lappend L "least area is written. OTA devices are split into equal fingers of at most"
    lappend L "[dict get $q finger_max] um; Cc into equal square MiM units of at most [dict get $q mim_max] um a side."
    lappend L ""
    lappend L "## 2. Count choices"
    lappend L ""
    lappend L "The enumeration found [dict get $result found] choices inside all three bands. Those re-solved:"
    lappend L ""
    lappend L "| width | R1 | R_ab | Ra | R3 | R3b | M1 | M3 | I_Q uA | TC ratio | VREF mV | drain mV | program | area um^2 | groups in conflict |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r [dict get $result tried] {
        set c [dict get $r counts]
        set b [dict get $r cand bands]
        lappend L [format "| %s | %d | %d | %d | %d | %d | %d | %d | %.4g | %.5f | %.2f | %+.1f | %s | %s | %s |" \
            [dict get $c w_r] [dict get $c R1] [dict get $c Rab] [expr {[dict get $c Rab] - [dict get $c Rb]}] \
            [dict get $c R3] [dict get $c R3b] [dict get $c M] [dict get $c Mthree] [dict get $r cand IQ] \
            [lindex [dict get $b tc] 0] [expr {1000 * [lindex [dict get $b vref] 0]}] [expr {1000 * [lindex [dict get $b drain] 0]}] \
            [dict get $r status] [expr {[dict get $r status] eq "optimal" ? [format %.0f [dict get $r res objective]] : "-"}] \
            [quantise::causes $r]]
    }
    lappend L ""
    if {[dict get $result best] eq ""} {
        lappend L "No count choice is feasible: no sizes are written."
        quantise::write $path $L
        return
    }
    set best [dict get $result best]
    set v [dict get $best values]
    lappend L "## 3. Quantised against continuous"
    lappend L ""
    lappend L "The written choice's values from the program, against the continuous solution:"
    lappend L ""
    lappend L "| variable | continuous | quantised | change % |"
    lappend L "|---|---|---|---|"
    foreach n [lsort [dict keys $v]] {
        if {$n in {alpha lambda} || ![dict exists $sol $n]} continue
        set a [dict get $sol $n]
        set b [dict get $v $n]
        lappend L [format "| %s | %.4g | %.4g | %+.2f |" $n $a $b [expr {100 * ($b / $a - 1)}]]
    }
    lappend L ""
    set prob [dict get $best prob]
    set e [dict get $prob exprs]
    lappend L "Predictions of the program at the written choice:"
    lappend L ""
    lappend L "| figure | value |"
    lappend L "|---|---|"
    foreach T {0 27 50 100} {
        lappend L [format "| VREF at %d C, tt | %.2f mV |" $T [expr {1000 * [posy::eval [dict get $e vref,$T] $v]}]]
    }
    lappend L [format "| supply at tt, 27 C | %.3f uA |" [posy::eval [dict get $e supply,tt:27] $v]]
    lappend L [format "| supply at ff, 100 C, low R | %.3f uA |" [posy::eval [dict get $e supply,ff:100] $v]]
    lappend L [format "| sigma(VREF) | %.2f mV |" [expr {1000 * sqrt([lindex [size::terms [dict get $e sigma] $v] 0])}]]
    lappend L [format "| noise at 1 kHz, tt, 27 C | %.3f uV/rtHz |" [expr {1e6 * sqrt([lindex [size::terms [dict get $e noise,tt:27] $v] 0])}]]
    lappend L [format "| area (transistors, resistors, PNP array, Cc) | %.0f um^2 |" [posy::eval [dict get $e area] $v]]
    lappend L ""
    lappend L "Written to cells/kc_bandgap.sizes.tcl:"
    lappend L ""
    lappend L "    [join [dict get $result text] "\n    "]"
    quantise::write $path $L
}

# ---- main ----------------------------------------------------------------------

proc quantise::main {argv} {
    global quantise_root quantise_dir
    set started [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    set o [dict create fits [file join $quantise_root build sizing 3x3_nmos fits_final.tsv] \
        solution [file join $quantise_dir solution.tcl] \
        out [file join $quantise_root cells kc_bandgap.sizes.tcl] \
        report [file join $quantise_root docs quantise.md] \
        work [file join $quantise_root build quantise] \
        python [file join $quantise_root build venv bin python] \
        arrays [file join $quantise_dir pnp_arrays.tsv] set {}]
    if {[llength $argv] % 2} { error "quantise: options come in pairs" }
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $o $key]} { error "quantise: unknown option '$k'" }
        if {$key eq "set"} { dict lappend o set $v } else { dict set o $key $v }
    }
    dict with o {}
    set q [quantise::params $set]
    if {![file exists $fits]} { error "quantise: no fit table at $fits (make size writes it)" }
    if {![file exists $solution]} { error "quantise: no continuous solution at $solution" }
    if {![file executable $python]} { error "quantise: no Python at $python (make venv makes it)" }
    unset -nocomplain kc_bandgap_sizes
    source $solution
    set sol $kc_bandgap_sizes
    foreach k {array ota I_Q W_M W_M3 W_R R_1} {
        if {![dict exists $sol $k]} { error "quantise: $solution has no $k" }
    }
    set table [fit::read_table $fits]
    set p [gp::params [list i_max=[dict get $q i_max]]]
    dict set p array [dict get $sol array]
    dict set p ota [dict get $sol ota]
    set arraytab [gp::arrays $arrays]
    # gp::build once for its state (fits, D, params) at the continuous point
    gp::build $table $p area $sol $arraytab

    set cands [quantise::enumerate $sol $q]
    file mkdir $work
    set po [dict create work $work python $python fitter [list tclsh [file join $quantise_dir fit.tcl]] jobs 1 \
        rounds 0 local 0 iterations 25 arrays $arraytab]
    set tried {}
    set best ""
    set k 0
    foreach cand [quantise::pick $cands [expr {int([dict get $q candidates])}]] {
        incr k
        if {[catch {quantise::resolve choice_$k $table $p $sol $cand $q $po} r]} {
            set gp::counts {}
            set c [dict get $cand counts]
            set r [dict create status "error: [lindex [split $r \n] 0]" counts $c]
        }
        dict set r cand $cand
        lappend tried $r
        size::note "choice $k: [dict get $r status]"
        if {[dict get $r status] ne "optimal"} continue
        if {$best eq "" || [dict get $r res objective] < [dict get $best res objective]} { set best $r }
    }
    set result [dict create started $started q $q sol $sol found [llength $cands] tried $tried best $best text {}]
    if {$best ne ""} {
        dict set best array [dict get $sol array]
        dict set best ota [dict get $sol ota]
        dict set best N [dict get $best prob array N]
        dict set best camimc [kit::camimc tt]
        set s [quantise::sizes $best $q]
        set text [quantise::sizes_text $s $best]
        dict set result best $best
        dict set result text $text
        quantise::write $out $text
    }
    quantise::report $report $result
    return [expr {$best eq "" ? 3 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quantise::main $argv} rc]} {
        puts stderr $::errorInfo
        exit 1
    }
    exit $rc
}
