# ============================================================================
#  core.test -- core::gains against a second, linear ngspice simulation
# ============================================================================
#
# tests/cases/sizing/core_linear.spice is the bandgap core made linear
# with ideal elements; ngspice's .tf gives the gain from each of its
# zero-valued sources to VREF, and an alter that opens the loop gives the
# tap difference per ampere of M1. Every entry of core::gains is held
# against those figures within 1e-3 at two points: one near the design
# and one far off, where no term hides behind a small ratio. One run
# folder and one thread a run, under $kt_out/sizing_core.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root sizing core.tcl]
source [file join $kt_root benches kit.tcl]
set core_cases [file join $kt_root tests cases sizing]
set core_out   [file join $kt_out sizing_core]
file delete -force $core_out
file mkdir $core_out

# ---------------------------------------------------------------------------
#  Points
# ---------------------------------------------------------------------------

# Deck parameters; core::gains takes R1 re Rab Rb R3b m3. R3a, gm and
# the OTA's gain are the deck's alone: the gains must not depend on them.
# An OTA gain of 1e7 leaves 1 / (aota gm loop), below 1e-6 at both
# points; far larger gains lose digits to rounding in the solve (2e-4 of
# os at the far point with 1e11).
set core_points {
    near {R1 27e3 re 13e3 Rab 255e3 Rb 120e3 R3a 80e3 R3b 120e3 m3 1.3 gm 40e-6  aota 1e7}
    far  {R1 10e3 re 30e3 Rab 50e3  Rb 35e3  R3a 20e3 R3b 300e3 m3 0.5 gm 100e-6 aota 1e7}
}

# core::gains entry -> the deck's line name
set core_names {
    os v_os  i_m1 i_m1  i_q1 i_q1  i_m2 i_m2  i_m3 i_m3
    v_q1 v_q1  v_q2 v_q2  v_r1 v_r1  v_ra v_ra  v_rb v_rb  v_rc v_rc  v_rd v_rd
    v_r3a v_r3a  v_r3b v_r3b  loop LOOP
}

set core_tolerance 1e-3     ;# relative
set core_floor     1e-9     ;# both below: a zero gain
set core_step      1e-3     ;# V, the deck's offset step

# ---------------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------------

# The deck's text with each named .param set to its value; a name that
# is not on exactly one .param line, or a value that is not a number,
# errors.
proc core_deck {deck values} {
    global core_cases
    set f [open [file join $core_cases $deck] r]
    set text [read $f]
    close $f
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "core deck: $name = '$value' is not a number"
        }
        set n [regsub -all -line "^\\.param\\s+$name\\s*=\\s*\\S+\\s*$" $text ".param $name = $value" text]
        if {$n != 1} { error "core deck: $deck has $n .param lines for $name, need 1" }
    }
    return $text
}

# Values of ngspice output text: dict of the GAIN names, SETTLE and LOOP,
# each signed. A name without exactly one line, a value that is not a
# number, or no DONE errors.
proc core_parse {text where} {
    global core_names
    if {![regexp -line {^"?DONE"?\s*$} $text]} { error "core run $where did not finish (no DONE)" }
    set out [dict create]
    set names [lsearch -all -inline -not [dict values $core_names] LOOP]
    foreach name [concat $names SETTLE LOOP] {
        set key [expr {$name in {SETTLE LOOP} ? $name : "GAIN $name"}]
        set hits [regexp -all -inline -line "^\"?$key (\\S+?)\"?\\s*$" $text]
        if {[llength $hits] != 2} {
            error "core run $where: [expr {[llength $hits] / 2}] lines for $key, need 1"
        }
        set v [lindex $hits 1]
        if {![string is double -strict $v]} { error "core run $where: $key = '$v' is not a number" }
        dict set out $name $v
    }
    return $out
}

# Runs the deck at values in $kt_out/sizing_core/RUN; returns its values.
# A missing ngspice, a non-zero exit, an Error line or a missing value
# fails.
proc core_run {run deck values} {
    global core_out
    set dir [file join $core_out $run]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f [core_deck $deck $values]
    close $f
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $old
    set f [open [file join $dir ngspice.log] w]
    puts -nonewline $f $text
    close $f
    if {$rc} { error "core run $run: ngspice failed: $text" }
    if {[regexp -line -nocase {^\s*error.*$} $text line]} { error "core run $run: $line" }
    core_parse $text $run
}

# Values at a point, one run each
proc core_point {point} {
    global core_points core_result
    if {![info exists core_result($point)]} {
        set core_result($point) [core_run $point core_linear.spice [dict get $core_points $point]]
    }
    return $core_result($point)
}
proc core_model {point} {
    global core_points
    set p [dict get $core_points $point]
    core::gains {*}[lmap n {R1 re Rab Rb R3b m3} {dict get $p $n}]
}

# Relative difference of two magnitudes; 0 when both are zero gains
proc core_difference {a b} {
    global core_floor
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    if {$a < $core_floor && $b < $core_floor} { return 0.0 }
    expr {abs($a - $b) / max($a, $b)}
}

# Rows {entry model simulation difference} of gains against simulation
proc core_table {gains sim} {
    global core_names
    set rows {}
    dict for {key name} $core_names {
        if {![dict exists $gains $key]} { error "core::gains has no entry $key" }
        lappend rows [list $key [dict get $gains $key] [dict get $sim $name] \
            [core_difference [dict get $gains $key] [dict get $sim $name]]]
    }
    return $rows
}

# Entries beyond the tolerance, as {entry model simulation}; core.tcl's
# own table goes to compare_POINT.txt beside the runs.
proc core_misses {point {gains {}}} {
    global core_out core_tolerance
    if {$gains eq ""} {
        set rows [core_table [core_model $point] [core_point $point]]
        set f [open [file join $core_out compare_$point.txt] w]
        puts $f [format "%-6s %14s %14s %10s" entry core.tcl ngspice difference]
        foreach r $rows {
            lassign $r key a b d
            puts $f [format "%-6s %14.6g %14.6g %10.2e" $key $a $b $d]
        }
        close $f
    } else {
        set rows [core_table $gains [core_point $point]]
    }
    set out {}
    foreach r $rows {
        lassign $r key a b d
        if {!($d <= $core_tolerance)} { lappend out [list $key $a $b] }
    }
    return $out
}

# ---------------------------------------------------------------------------
#  1. Every gain against the simulation
# ---------------------------------------------------------------------------

test core-1.1 {core::gains names exactly the deck's sources and the loop} -body {
    lsort [dict keys [core_model near]]
} -result [lsort [dict keys $core_names]]
test core-1.2 {near the design: every gain within 1e-3 of the linear deck} -body {
    core_misses near
} -result {}
test core-1.3 {far off: every gain within 1e-3 of the linear deck} -body {
    core_misses far
} -result {}
test core-1.4 {a swapped pair (i_m1 and i_m2) misses: the comparison can fail} -body {
    set g [core_model far]
    set m1 [dict get $g i_m1]
    dict set g i_m1 [dict get $g i_m2]
    dict set g i_m2 $m1
    lsort [lmap r [core_misses far $g] {lindex $r 0}]
} -result {i_m1 i_m2}

# Near the design the simulation gives |i_m2| = 242893 > |i_m1| = 86893
# ohm, |v_rd| = 8.85548 > |v_rb| = 8.24372, |v_q1| = |v_ra| = 6.6841 >
# |v_q2| = |v_rc| = 6.07233: M2's side reaches VREF more strongly through
# the current, M1's side through the voltage in series with Q1.
test core-1.5 {near the design, core::gains and the deck both order the pairs} -body {
    set out {}
    foreach g [list [core_model near] [core_point near]] {
        foreach {big small} {i_m2 i_m1 v_rd v_rb v_q1 v_q2 v_ra v_rc} {
            lappend out [expr {abs([dict get $g $big]) > abs([dict get $g $small])}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------------------
#  2. The loop's sign
# ---------------------------------------------------------------------------
#
# A linear .tf cannot tell negative from positive feedback: with a large
# gain either sign holds the taps Vos apart. The deck's transient does:
# from rest, a 1 mV step of the offset through the OTA's pole settles on
# the .tf gain only when the loop is negative.

test core-2.1 {a 1 mV offset step settles on the .tf gain at both points} -body {
    lmap p {near far} {
        set v [core_point $p]
        expr {[core_difference [expr {[dict get $v SETTLE] / $core_step}] [dict get $v v_os]] <= $core_tolerance
              && [dict get $v SETTLE] * [dict get $v v_os] > 0}
    }
} -result {1 1}
test core-2.2 {the OTA's sign reversed: the same .tf gains, but the step runs away} -body {
    set v [core_run near_reversed core_linear.spice [dict merge [dict get $core_points near] {ota_sign -1}]]
    set w [core_point near]
    set same [expr {[core_difference [dict get $v v_os] [dict get $w v_os]] <= $core_tolerance}]
    list $same [expr {abs([dict get $v SETTLE]) > 1e3 * abs([dict get $w SETTLE])}]
} -result {1 1}
test core-2.3 {the open loop lowers T3 - T4 as the gate current rises} -body {
    lmap p {near far} { expr {[dict get [core_point $p] LOOP] < 0} }
} -result {1 1}

# ---------------------------------------------------------------------------
#  3. Arguments
# ---------------------------------------------------------------------------

test core-3.1 {a non-numeric argument fails naming it} -body {
    core::gains 27e3 13e3 255e3 120e3 x 1.3
} -returnCodes error -result {core: R3b must be a positive number, got 'x'}
test core-3.2 {zero and negative arguments fail naming each} -body {
    set out {}
    foreach i {0 1 2 3 4 5} name {R1 re R_ab R_b R3b m3} {
        foreach bad {0 -1} {
            set a {27e3 13e3 255e3 120e3 120e3 1.3}
            lset a $i $bad
            catch {core::gains {*}$a} msg
            lappend out [string equal $msg "core: $name must be a positive number, got '$bad'"]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}
test core-3.3 {an empty argument fails} -body {
    core::gains 27e3 {} 255e3 120e3 120e3 1.3
} -returnCodes error -result {core: re must be a positive number, got ''}
test core-3.4 {R_b equal to or above R_ab fails} -body {
    list [catch {core::gains 27e3 13e3 120e3 120e3 120e3 1.3} a] $a \
        [catch {core::gains 27e3 13e3 100e3 120e3 120e3 1.3} b] $b
} -result {1 {core: R_b (120e3) must lie below R_ab (120e3)} 1 {core: R_b (120e3) must lie below R_ab (100e3)}}

# ---------------------------------------------------------------------------
#  4. A missing or garbled run fails
# ---------------------------------------------------------------------------

test core-4.1 {ngspice missing from PATH fails the run} -body {
    set path $env(PATH)
    set empty [file join $core_out empty_path]
    file mkdir $empty
    set env(PATH) $empty
    set rc [catch {core_run no_ngspice core_linear.spice {}} msg]
    set env(PATH) $path
    list $rc [string match {core run no_ngspice: ngspice failed: *} $msg]
} -result {1 1}
test core-4.2 {a deck that prints no line for v_rd fails naming it} -body {
    core_run short core_linear_short.spice {}
} -returnCodes error -result {core run short: 0 lines for GAIN v_rd, need 1}
test core-4.3 {a value that is not a number fails naming it} -body {
    set text {}
    foreach {key name} $core_names {
        if {$name ne "LOOP"} { append text "GAIN $name 1\n" }
    }
    append text "SETTLE 1\nLOOP 1\nDONE\n"
    core_parse [string map {"GAIN v_rd 1" "GAIN v_rd x8.8"} $text] case
} -returnCodes error -result {core run case: GAIN v_rd = 'x8.8' is not a number}
test core-4.4 {a line given twice fails} -body {
    core_parse "GAIN v_os 1\nGAIN v_os 2\nDONE\n" case
} -returnCodes error -result {core run case: 2 lines for GAIN v_os, need 1}
test core-4.5 {output without DONE fails} -body {
    core_parse "GAIN v_os 1\n" case
} -returnCodes error -result {core run case did not finish (no DONE)}
test core-4.6 {a parameter the deck does not have fails} -body {
    core_deck core_linear.spice {Rx 1}
} -returnCodes error -result {core deck: core_linear.spice has 0 .param lines for Rx, need 1}
test core-4.7 {a parameter value that is not a number fails} -body {
    core_deck core_linear.spice {R1 27k}
} -returnCodes error -result {core deck: R1 = '27k' is not a number}

# ---------------------------------------------------------------------------
#  Loop factor
# ---------------------------------------------------------------------------

# core::loop_factor is the deck's open-loop LOOP over beta R1, with re =
# R1 / D; the near-design point has re / R1 = 13e3 / 27e3, so D = 27 / 13.
test core-5.1 {the loop factor times beta R1 is the deck's open loop, near the design, below 1} -body {
    set p [dict get $core_points near]
    set sim [dict get [core_point near] LOOP]
    set D [expr {[dict get $p R1] / [dict get $p re]}]
    set f [core::loop_factor [dict get $p R1] [dict get $p Rab] $D]
    set beta [expr {double([dict get $p Rb]) / [dict get $p Rab]}]
    list [expr {abs($beta * $f * [dict get $p R1] / abs($sim) - 1) < 1e-3}] [expr {$f < 1}]
} -result {1 1}
test core-5.2 {a non-positive argument to the loop factor fails naming it} -body {
    core::loop_factor 27e3 255e3 0
} -returnCodes error -result {core: D must be a positive number, got '0'}
