# ============================================================================
#  startup.tcl -- start-up transient bench of kc_bandgap
# ============================================================================
#
#   tclsh benches/startup.tcl
#
# The bench startup of benches/bandgap.tcl, run by signoff as a command
# bench with SIGNOFF_RAMP_US set (signoff also writes .param ramp_us into
# the header; the decks take the environment's value) and, for the start-up
# hazard rows, SIGNOFF_OFFSET_MV, a forced offset of A1 in mV (positive
# raises A1's gate). It prints:
#
#   figure       what
#   t_settle_us  time from VDD crossing 0.9 {vdd} (1.62 V) until VREF
#                enters and stays within 1 % of its final value to the
#                end of the run, 0 when it is there already, us
#
# Two decks. ramp: VDD a PWL from 0 V at t = 0 to {vdd} at ramp_us, held
# after, and a .tran from 0 to ramp_us + 500 us. final: an .op at {vdd},
# whose VREF is the final value and the guard point (VREF window and PTAT
# floor of bandgap.tcl), with .nodeset at the transient's last values of
# VREF, the gate bus and the two ends of R1. Without them the .op of 6 of 600
# mismatch samples (ss and fs, 0 and 100 C) landed on an unstable point
# near VREF 0.3 V while the transient itself had started; a transient that
# ends dead still gives a dead .op, which the guards void. The .tran starts from its own operating
# point at t = 0, where VDD is 0 V, so every node starts at 0 V: only a
# transient from that state shows a reference that stays dead, since an
# .op at {vdd} can find the live solution whether a start-up stage is
# there or not. Its first row must hold VDD and VREF within 1 mV of 0 V.
#
# A run whose VREF is outside the band at the end voids ("did not
# start"), as does an ngspice fault or a table that can't be read. The
# end of the run is guarded twice: VREF must have stayed within the band
# for the last 100 us, and the straight line through VREF at 100 us
# before the end and at the end, carried on 100 us past the end, must
# still lie within the band. So a run reads a figure up to 400 us after
# VDD's crossing, twice the start-up row's limit.
#
# A note gives the gate bus's slew: the time GATE_BUS of kc_bandgap takes
# to fall 1.2 V from its highest value after VDD's crossing, and to fall
# nine tenths of the way to its value at the end of the run.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] bandgap.tcl]

namespace eval startup {
    # VDD crossing and settling band, as shares of {vdd} and final VREF
    variable threshold  0.9
    variable band       0.01

    # Length of the run after the ramp and the guarded stretch at its end
    variable after      500e-6      ;# s
    variable hold       100e-6      ;# s

    # Largest time step: a tenth of the ramp, at most 1 us
    variable step_max   1e-6        ;# s
    variable step_share 0.1

    # VDD and VREF at the first row, the zero state
    variable zero       1e-3        ;# V

    # Gate bus of the slew note, the net of kc_bandgap (not xdut.x1)
    variable gate_bus   xdut.gate_bus

    # Nodes set for the final .op from the transient's end: the PTAT
    # voltage's two ends, which the guards read too
    variable nodeset    {xdut.x1.n4 xdut.x1.e2}
    variable slew       1.2         ;# V
}

# ----------------------------------------------------------------------------
#  Run settings
# ----------------------------------------------------------------------------

# Ramp time in s from SIGNOFF_RAMP_US, which must be a positive number
proc startup::ramp_time {} {
    set text [bandgap::setting SIGNOFF_RAMP_US]
    if {![bandgap::is_number $text] || !($text > 0)} {
        error "SIGNOFF_RAMP_US '$text' is not a positive number of us"
    }
    return [expr {$text * 1e-6}]
}

# Forced offset of A1 in V from SIGNOFF_OFFSET_MV; 0 when it is not set
proc startup::offset {} {
    if {![info exists ::env(SIGNOFF_OFFSET_MV)] || $::env(SIGNOFF_OFFSET_MV) eq ""} { return 0 }
    set text $::env(SIGNOFF_OFFSET_MV)
    if {![bandgap::is_number $text]} { error "SIGNOFF_OFFSET_MV '$text' is not a number of mV" }
    return [expr {$text * 1e-3}]
}

# Stop time and largest step of the transient for a ramp of ramp s
proc startup::timing {ramp} {
    variable after
    variable step_max
    variable step_share
    set step [expr {min($step_max, $step_share * $ramp)}]
    return [list [expr {$ramp + $after}] $step]
}

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

# The ramp deck: bandgap's deck with its DC supply turned into the ramp
proc startup::ramp_deck {ramp} {
    variable gate_bus
    variable nodeset
    lassign [timing $ramp] stop step
    set control [list \
        "tran [format %g $step] [format %g $stop] 0 [format %g $step]" \
        "let bg_vref = v(vref)" \
        "let bg_vdd = v(vdd)" \
        "let bg_gate = v($gate_bus)"]
    lappend control "wrdata ramp_tran.txt [columns]"
    set k 0
    foreach n $nodeset { lappend control "let bg_node[incr k] = v($n)" }
    lappend control "wrdata ramp_nodes.txt [node_columns]"
    set deck [bandgap::deck ramp {} $control]
    set pwl "VDD  VDD 0 PWL(0 0 [format %g $ramp] {vdd})"
    if {[regsub -all -line {^VDD  VDD 0 \{vdd\}$} $deck $pwl deck] != 1} {
        error "the deck of bandgap.tcl has no single supply line 'VDD  VDD 0 {vdd}' to ramp"
    }
    return $deck
}

proc startup::columns {} { return {bg_vref bg_vdd bg_gate} }
proc startup::node_columns {} {
    variable nodeset
    set k 0
    return [lmap n $nodeset { format bg_node%d [incr k] }]
}

# .nodeset line of the final .op: VREF and the gate bus at the last row
# {t vref vdd gate} of the transient, the nodes of nodeset at the last
# row {t node ...} of its second table, both at the same time
proc startup::nodeset_line {row nodes} {
    variable gate_bus
    variable nodeset
    if {abs([lindex $row 0] - [lindex $nodes 0]) > 1e-12} {
        error "the transient's two tables end at different times"
    }
    set out ".nodeset v(vref)=[format %.6g [lindex $row 1]] v($gate_bus)=[format %.6g [lindex $row 3]]"
    foreach n $nodeset v [lrange $nodes 1 end] { append out " v($n)=[format %.6g $v]" }
    return $out
}

# Rows {t vref vdd gate} of the transient's table, time never falling,
# the first row at t = 0 in the zero state, the last at stop
proc startup::read_tran {path stop} {
    variable zero
    set rows [bandgap::read_table $path [columns] time]
    set what [file tail $path]
    if {[llength $rows] < 3} { error "$what: [llength $rows] rows, need three or more" }
    lassign [lindex $rows 0] t0 vref0 vdd0
    if {$t0 != 0} { error "$what: the first row is at [format %g $t0] s, not 0" }
    if {abs($vdd0) > $zero || abs($vref0) > $zero} {
        error [format "%s: the transient does not start from 0 V: VDD %.4f V, VREF %.4f V at t = 0" \
            $what $vdd0 $vref0]
    }
    set previous 0
    set k 1
    foreach r $rows {
        if {[lindex $r 0] < $previous} {
            error "$what line [expr {$k + 1}]: time [format %g [lindex $r 0]] s falls"
        }
        set previous [lindex $r 0]
        incr k
    }
    if {abs($previous - $stop) > 1e-9 * $stop} {
        error "$what: the run ends at [format %g $previous] s, not at [format %g $stop] s (cut short)"
    }
    return $rows
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Where column col of rows {t ...} first rises to level, interpolated
# in t; "" when it never does
proc startup::rise_time {rows col level} {
    set previous ""
    foreach r $rows {
        set v [lindex $r $col]
        if {$v >= $level} {
            if {$previous eq ""} { return [lindex $r 0] }
            lassign $previous t1 v1
            set t2 [lindex $r 0]
            return [expr {$t1 + ($t2 - $t1) * ($level - $v1) / ($v - $v1)}]
        }
        set previous [list [lindex $r 0] $v]
    }
    return ""
}

# Value of column col of rows at t, interpolated
proc startup::value_at {rows col t} {
    set previous ""
    foreach r $rows {
        set tr [lindex $r 0]
        if {$tr >= $t} {
            if {$previous eq "" || $tr == $t} { return [lindex $r $col] }
            lassign $previous t1 v1
            return [expr {$v1 + ([lindex $r $col] - $v1) * ($t - $t1) / ($tr - $t1)}]
        }
        set previous [list $tr [lindex $r $col]]
    }
    error "no row at or after [format %g $t] s"
}

# Start of the last stretch in which VREF (column 1) stays within width
# of final up to the last row, interpolated on the edge it crosses.
# VREF outside at the last row fails: the reference did not start.
proc startup::entry {rows final width} {
    set n [llength $rows]
    set k [expr {$n - 1}]
    set dev [expr {[lindex $rows $k 1] - $final}]
    if {abs($dev) > $width} {
        error [format "did not start: VREF ends at %.5f V, %+.3f mV from its final %.5f V, outside the band of %.3f mV" \
            [lindex $rows $k 1] [expr {$dev * 1e3}] $final [expr {$width * 1e3}]]
    }
    while {$k > 0} {
        set before [expr {[lindex $rows [expr {$k - 1}] 1] - $final}]
        if {abs($before) > $width} {
            set after [expr {[lindex $rows $k 1] - $final}]
            set edge [expr {$before > 0 ? $width : -$width}]
            set t1 [lindex $rows [expr {$k - 1}] 0]
            set t2 [lindex $rows $k 0]
            return [expr {$t1 + ($t2 - $t1) * ($before - $edge) / ($before - $after)}]
        }
        incr k -1
    }
    return [lindex $rows 0 0]
}

# t_settle in s and the times it rests on. The run's last hold must lie
# within the band, and the line through VREF at its start and at the
# end, carried on hold past the end, must stay within it.
proc startup::settle {rows final vsup} {
    variable threshold
    variable band
    variable hold
    set width [expr {$band * abs($final)}]
    set level [expr {$threshold * $vsup}]
    set cross [rise_time $rows 2 $level]
    if {$cross eq ""} {
        error [format "VDD never reaches %.4f V (%g of %g V)" $level $threshold $vsup]
    }
    set end [lindex $rows end 0]
    set enter [entry $rows $final $width]
    if {$enter > $end - $hold} {
        error [format "did not start: VREF stays within %.3f mV only from %.3f us, less than %g us before the end of the run at %.3f us" \
            [expr {$width * 1e3}] [expr {$enter * 1e6}] [expr {$hold * 1e6}] [expr {$end * 1e6}]]
    }
    set dev_end [expr {[lindex $rows end 1] - $final}]
    set dev_hold [expr {[value_at $rows 1 [expr {$end - $hold}]] - $final}]
    set ahead [expr {2 * $dev_end - $dev_hold}]
    if {abs($ahead) > $width} {
        error [format "did not start: VREF drifts %+.3f mV over the last %g us; carried on as far again it is %+.3f mV from its final value, outside the band of %.3f mV" \
            [expr {($dev_end - $dev_hold) * 1e3}] [expr {$hold * 1e6}] [expr {$ahead * 1e3}] [expr {$width * 1e3}]]
    }
    return [list [expr {max(0.0, $enter - $cross)}] $cross $enter $end $width]
}

# First time in points {t v}, from index first on, at which v falls to
# level, interpolated; "" when it never does
proc startup::fall_time {points first level} {
    set previous [lindex $points $first]
    foreach p [lrange $points [expr {$first + 1}] end] {
        lassign $p t v
        if {$v <= $level} {
            lassign $previous t1 v1
            return [expr {$t1 + ($t - $t1) * ($v1 - $level) / ($v1 - $v)}]
        }
        set previous $p
    }
    return ""
}

# Slew of the gate bus (column 3) after cross: its highest value (the
# last row at that value), the time it takes from there to fall by drop,
# its value at the last row and the time it takes to fall nine tenths of
# the way to it. Returns {highest t_highest fall last fall_90}, a time ""
# when the bus never falls that far.
proc startup::gate_slew {rows cross drop} {
    set points [list [list $cross [value_at $rows 3 $cross]]]
    foreach r $rows {
        if {[lindex $r 0] > $cross} { lappend points [list [lindex $r 0] [lindex $r 3]] }
    }
    lassign [lindex $points 0] t_high high
    set i_high 0
    set i 0
    foreach p $points {
        if {[lindex $p 1] >= $high} { lassign $p t_high high; set i_high $i }
        incr i
    }
    set last [lindex $points end 1]
    set times {}
    foreach level [list [expr {$high - $drop}] [expr {$last + 0.1 * ($high - $last)}]] {
        set at [expr {$high > $last ? [fall_time $points $i_high $level] : ""}]
        lappend times [expr {$at eq "" ? "" : $at - $t_high}]
    }
    lassign $times fall fall_90
    return [list $high $t_high $fall $last $fall_90]
}

# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

proc bandgap::bench_startup {} {
    variable dir
    set ramp [startup::ramp_time]
    set bandgap::offset [startup::offset]
    lassign [startup::timing $ramp] stop
    ngspice ramp [startup::ramp_deck $ramp]
    set rows [startup::read_tran [file join $dir ramp_tran.txt] $stop]
    set nodes [read_table [file join $dir ramp_nodes.txt] [startup::node_columns] time]
    ngspice final [deck final [list [startup::nodeset_line [lindex $rows end] [lindex $nodes end]]] \
        [op_lines final_op]]
    set op [read_op final_op]
    return [list points [list [list op [dict get $op bg_vref] [dict get $op bg_ptat]]] \
        figure [list $rows [dict get $op bg_vref] [dict get $op bg_vdd] $ramp]]
}

proc bandgap::figure_startup {rows final vsup ramp} {
    lassign [startup::settle $rows $final $vsup] settle cross enter end width
    lassign [startup::gate_slew $rows $cross $startup::slew] high t_high fall last fall_90
    set level [expr {$startup::threshold * $vsup}]
    set out [list t_settle_us [format %.4f [expr {$settle * 1e6}]]]
    lappend out note [format "VDD ramps 0 to %g V in %g us and crosses %.4g V at %.4f us; VREF stays within %.3f mV of its final %.5f V from %.4f us to the end of the run at %.3f us" \
        $vsup [expr {$ramp * 1e6}] $level [expr {$cross * 1e6}] [expr {$width * 1e3}] $final \
        [expr {$enter * 1e6}] [expr {$end * 1e6}]]
    set text [format "gate bus: highest %.4f V at %.4f us, at or after VDD's crossing" $high [expr {$t_high * 1e6}]]
    if {$fall eq ""} {
        append text [format ", never %g V below it before the end of the run" $startup::slew]
    } else {
        append text [format ", %g V below it %.4f us later" $startup::slew [expr {$fall * 1e6}]]
    }
    append text [format "; %.4f V at the end of the run" $last]
    if {$fall_90 ne ""} {
        append text [format ", nine tenths of the way there %.4f us after its highest" [expr {$fall_90 * 1e6}]]
    }
    lappend out note $text
    return $out
}

lappend bandgap::benches startup
dict set bandgap::bench_cells startup kc_bandgap

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts "usage: tclsh benches/startup.tcl   (SIGNOFF_RAMP_US and, if wanted, SIGNOFF_OFFSET_MV set)"
        exit 1
    }
    lassign [bandgap::main startup] status lines
    foreach l $lines { puts $l }
    exit $status
}
