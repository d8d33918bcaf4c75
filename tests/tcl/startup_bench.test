# ============================================================================
#  startup_bench.test -- tests of the start-up bench of kc_bandgap
# ============================================================================
#
# benches/startup.tcl run as signoff runs a command bench, as in
# loop_bench.test, on cases of ideal elements (tests/cases/benches/
# startup_*.spice) against hand figures, on cases just inside and just
# past each void, on tables and on the procs alone; the summary of
# benches/hazard.tcl on made-up records. Runs on the project's cells
# (tt, 0 C, both ramps) and on the copy without the start-up stage
# (tests/faults/drop_startup.tcl) at tt, 27 C, ss, 0 C and ff, 100 C are
# started when this file is read.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches startup.tcl]
source [file join $kt_root benches hazard.tcl]

set sb_cases  [file join $kt_root tests cases benches]
set sb_out    [file normalize [file join $kt_out startup]]
set sb_script [file join $kt_root benches startup.tcl]
file delete -force $sb_out
file mkdir $sb_out

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

proc sb_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc sb_read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Header of a run: ideal cases .temp, .param vdd and ramp_us alone; kit
# cases the models of kit.tcl's head at corner with the kit's own body and
# a seed, as signoff writes them
proc sb_header {dir kind corner temp ramp} {
    global kt_root
    set text ""
    if {$kind eq "kit"} {
        set text [exec [info nameofexecutable] [file join $kt_root benches kit.tcl] head $corner -body ""]
        append text "\n.option seed=1\n"
    }
    append text ".temp $temp\n.param vdd=1.8\n.param ramp_us=$ramp\n"
    return [sb_write [file join $dir header.sp] $text]
}

# Starts the bench in $sb_out/NAME/run on netlist. settings: kind (ideal
# or kit), corner, temp, ramp (SIGNOFF_RAMP_US), offset (SIGNOFF_OFFSET_MV),
# drop (SIGNOFF_* variables left unset), args (the command line's)
proc sb_start {name netlist args} {
    global sb_out sb_script sb_jobs kt_root
    set o [dict merge {kind ideal corner tt temp 27 ramp 1 offset "" drop {} args {}} $args]
    set dir [file join $sb_out $name]
    file mkdir [file join $dir run]
    set vars [dict create \
        SIGNOFF_HEADER    [sb_header $dir [dict get $o kind] [dict get $o corner] [dict get $o temp] [dict get $o ramp]] \
        SIGNOFF_NETLIST   $netlist \
        SIGNOFF_DIR       [file join $dir run] \
        SIGNOFF_CORNER    [dict get $o corner] \
        SIGNOFF_PROCESS   [dict get $o corner] \
        SIGNOFF_VDD       1.8 \
        SIGNOFF_TEMP      [dict get $o temp] \
        SIGNOFF_SEED      "" \
        SIGNOFF_RAMP_US   [dict get $o ramp] \
        SIGNOFF_OFFSET_MV [dict get $o offset]]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    dict for {k v} $vars {
        if {$k ni [dict get $o drop]} { set ::env($k) $v }
    }
    set old [pwd]
    cd $kt_root
    try {
        set chan [open |[list [info nameofexecutable] $sb_script {*}[dict get $o args] 2>@1] r]
    } finally {
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set sb_jobs($name) [list chan $chan dir $dir]
}

# Waits for run NAME; returns {status output}
proc sb_result {name} {
    global sb_jobs
    set job $sb_jobs($name)
    if {[dict exists $job result]} { return [dict get $job result] }
    set chan [dict get $job chan]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    sb_write [file join [dict get $job dir] output.txt] $out
    dict set sb_jobs($name) result [list $status $out]
    return [list $status $out]
}

# Lines of the form 'name = number', as a dict
proc sb_figures {out} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    return $figures
}

# The bench on case file CASE.spice; returns {status output}
proc sb_case {name case args} {
    global sb_cases
    sb_start $name [file join $sb_cases $case.spice] {*}$args
    return [sb_result $name]
}

# Status and whether t_settle_us is within tolerance (us) of hand (us)
proc sb_near {name case hand tolerance args} {
    lassign [sb_case $name $case {*}$args] status out
    set figures [sb_figures $out]
    if {[dict keys $figures] ne {t_settle_us}} { return "status $status, output:\n$out" }
    list $status [expr {abs([dict get $figures t_settle_us] - $hand) <= $tolerance}]
}

# Status, figure count and whether the output matches pattern, of a void
proc sb_void {name case pattern args} {
    lassign [sb_case $name $case {*}$args] status out
    list $status [dict size [sb_figures $out]] [regexp -line $pattern $out]
}

# VREF at the last row of a run's transient table, V
proc sb_last_vref {name} {
    global sb_out
    set rows [bandgap::read_table [file join $sb_out $name run ramp_tran.txt] [startup::columns] time]
    return [lindex $rows end 1]
}

# ----------------------------------------------------------------------------
#  The project's cells, started first
# ----------------------------------------------------------------------------

set sb_cells [file join $kt_root cells]
foreach sb_name {real nostart} { file mkdir [file join $sb_out netlist_$sb_name] }
set sb_real [sb_write [file join $sb_out netlist_real netlist.spice] \
    "[sb_read [file join $sb_cells kc_bandgap.spice]]\n[sb_read [file join $sb_cells kc_bandgap_open.spice]]\n"]
set sb_open_nostart [file join $sb_out netlist_nostart kc_bandgap_open.spice]
set sb_drop [catch {exec [info nameofexecutable] [file join $kt_root tests faults drop_startup.tcl] \
    [file join $sb_cells kc_bandgap_open.spice] $sb_open_nostart 2>@1} sb_drop_message]
set sb_nostart [sb_write [file join $sb_out netlist_nostart netlist.spice] \
    "[sb_read [file join $sb_cells kc_bandgap.spice]]\n[sb_read $sb_open_nostart]\n"]

sb_start real_tt_0_1       $sb_real    kind kit corner tt temp 0   ramp 1
sb_start real_tt_0_1000    $sb_real    kind kit corner tt temp 0   ramp 1000
sb_start nostart_tt_27_1    $sb_nostart kind kit corner tt temp 27  ramp 1
sb_start nostart_tt_27_1000 $sb_nostart kind kit corner tt temp 27  ramp 1000
sb_start nostart_ss_0_1     $sb_nostart kind kit corner ss temp 0   ramp 1
sb_start nostart_ff_100_1000 $sb_nostart kind kit corner ff temp 100 ramp 1000

# ----------------------------------------------------------------------------
#  Hand figures
# ----------------------------------------------------------------------------

# t_settle of an RC of time constant tau after a linear ramp of T, held
# after, entering the band after the ramp: tau ln(100 (tau / T)
# (exp(T / tau) - 1)) - 0.9 T, times in us
proc sb_rc {tau ramp} {
    return [expr {$tau * log(100 * ($tau / $ramp) * (exp($ramp / $tau) - 1)) - 0.9 * $ramp}]
}

# Entry of VREF = (VDD / 3 + os) VDD / 1.8 into the 1 % band of 0.6 + os
# on a ramp of T: (x - 0.9) T
proc sb_offset_case {os ramp} {
    set x [expr {(sqrt($os * $os + 2.376 * (0.6 + $os)) - $os) / 1.2}]
    return [expr {($x - 0.9) * $ramp}]
}

test startup_bench-1.1 {RC of 20 us: t_settle 91.7055 us on a 1 us ramp, 113.8629 us on a 1 ms ramp, by hand} -body {
    list [format %.4f [sb_rc 20.0 1.0]] [format %.4f [sb_rc 20.0 1000.0]] \
        [format %.4f [expr {20 * log(100)}]]
} -result {91.7055 113.8629 92.1034}
test startup_bench-1.2 {offset case: 0.094967 us at +5 mV and 0.095008 us at -5 mV on a 1 us ramp, by hand} -body {
    list [format %.6f [sb_offset_case 0.005 1.0]] [format %.6f [sb_offset_case -0.005 1.0]]
} -result {0.094967 0.095008}

# ----------------------------------------------------------------------------
#  Known cases on the bench
# ----------------------------------------------------------------------------

test startup_bench-2.1 {RC, 1 us ramp: the hand figure within 0.01 us} -body {
    sb_near rc_1 startup_rc [sb_rc 20.0 1.0] 0.01 ramp 1
} -result {0 1}
test startup_bench-2.2 {RC, 1 ms ramp: the hand figure within 0.01 us} -body {
    sb_near rc_1000 startup_rc [sb_rc 20.0 1000.0] 0.01 ramp 1000
} -result {0 1}
test startup_bench-2.3 {follower of VDD / 3: 0.09 T, for T = 1 us and 1 ms} -body {
    list [sb_near follower_1 startup_follower 0.09 1e-4 ramp 1] \
        [sb_near follower_1000 startup_follower 90.0 1e-3 ramp 1000]
} -result {{0 1} {0 1}}
test startup_bench-2.4 {follower, 1 us ramp: the gate bus's highest 1.8 V at 3 us, 1.2 V below 4.8 us later, nine tenths down 5.4 us later} -body {
    lassign [sb_result follower_1] status out
    list $status [regexp -line {^note: gate bus: highest 1\.8000 V at 3\.0000 us, at or after VDD's crossing, 1\.2 V below it 4\.8000 us later; 0\.3000 V at the end of the run, nine tenths of the way there 5\.4000 us after its highest$} $out]
} -result {0 1}
test startup_bench-2.5 {follower, 1 us ramp: VDD crosses 1.62 V at 0.9 us, the run ends at 501 us, the band is 6 mV} -body {
    lassign [sb_result follower_1] status out
    regexp -line {^note: VDD ramps 0 to 1\.8 V in 1 us and crosses 1\.62 V at 0\.9000 us; VREF stays within 6\.000 mV of its final 0\.60000 V from 0\.9900 us to the end of the run at 501\.000 us$} $out
} -result 1
test startup_bench-2.6 {the decks: the .op at {vdd}, the ramp as a PWL, a .tran without uic from 0 to 501 us in steps of at most 0.1 us} -body {
    set dir [file join $sb_out follower_1 run]
    set final [sb_read [file join $dir final.sp]]
    set ramp [sb_read [file join $dir ramp.sp]]
    list [regexp -line {^VDD  VDD 0 \{vdd\}$} $final] [regexp -line {^op$} $final] \
        [regexp -line {^VDD  VDD 0 PWL\(0 0 1e-06 \{vdd\}\)$} $ramp] \
        [regexp -line {^tran 1e-07 0\.000501 0 1e-07$} $ramp] [regexp {uic} $ramp] \
        [regexp -line {^let bg_gate = v\(xdut\.gate_bus\)$} $ramp] \
        [regexp -line {^VDD .*\{vdd\}} $ramp] \
        [regexp -line {^\.nodeset v\(vref\)=\S+ v\(xdut\.gate_bus\)=\S+ v\(xdut\.x1\.n4\)=\S+ v\(xdut\.x1\.e2\)=\S+$} $final] \
        [lsort [glob -tails -directory $dir *]]
} -result {1 1 1 1 0 1 1 1 {final.log final.sp final_op.txt kc_res_xhigh_po.spice ramp.log ramp.sp ramp_nodes.txt ramp_tran.txt}}
test startup_bench-2.8 {the final .op's nodeset: the last rows' values, and two tables ending apart fail} -body {
    list [startup::nodeset_line {5e-4 0.6 1.8 0.9} {5e-4 0.25 0.2}] \
        [catch {startup::nodeset_line {5e-4 0.6 1.8 0.9} {4e-4 0.25 0.2}} e] $e
} -result {{.nodeset v(vref)=0.6 v(xdut.gate_bus)=0.9 v(xdut.x1.n4)=0.25 v(xdut.x1.e2)=0.2} 1 {the transient's two tables end at different times}}
test startup_bench-2.7 {the transient's first row is at t = 0 with VDD and VREF at 0 V} -body {
    set rows [bandgap::read_table [file join $sb_out rc_1 run ramp_tran.txt] [startup::columns] time]
    lmap v [lindex $rows 0] { expr {abs($v) < 1e-9} }
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
#  Voids, each with a case just inside
# ----------------------------------------------------------------------------

test startup_bench-3.1 {a reference latched 10 % low never reaches its .op value: void, did not start} -body {
    sb_void latched startup_latched {^bandgap startup: void: did not start: VREF ends at 0\.54000 V, -60\.000 mV from its final 0\.60000 V}
} -result {1 0 1}
test startup_bench-3.2 {settled 5.4 mV low, inside the 6 mV band: (0.99 / 0.991 - 0.9) us} -body {
    sb_near band_in startup_band_in [expr {0.99 / 0.991 - 0.9}] 1e-4
} -result {0 1}
test startup_bench-3.3 {settled 6.6 mV low, just past the 6 mV band: void} -body {
    sb_void band_out startup_band_out {^bandgap startup: void: did not start: VREF ends at 0\.59340 V, -6\.600 mV}
} -result {1 0 1}
test startup_bench-3.4 {in the band, out again from 50.2 to 100.8 us, then in: the later entry, 99.9 us} -body {
    sb_near bump_back startup_bump_back 99.9 1e-4
} -result {0 1}
test startup_bench-3.5 {in the band, then drifting out of it before the end: void} -body {
    sb_void drift_out startup_drift_out {^bandgap startup: void: did not start: VREF ends at 0\.63000 V, \+30\.000 mV}
} -result {1 0 1}
test startup_bench-3.6 {entering for good 100.6 us before the end: 399.5 us} -body {
    sb_near late_in startup_late_in 399.5 1e-4
} -result {0 1}
test startup_bench-3.7 {entering for good 99.6 us before the end, inside the last 100 us: void} -body {
    sb_void late_out startup_late_out {^bandgap startup: void: did not start: VREF stays within 6\.000 mV only from 401\.400 us, less than 100 us before the end}
} -result {1 0 1}
test startup_bench-3.8 {a creep that, carried on 100 us, reaches 5.9 mV: the first entry, 0.09 us} -body {
    sb_near creep_in startup_creep_in 0.09 1e-4
} -result {0 1}
test startup_bench-3.9 {a creep that, carried on 100 us, reaches 6.1 mV: void, though inside the band at the end} -body {
    sb_void creep_out startup_creep_out {^bandgap startup: void: did not start: VREF drifts \+1\.525 mV over the last 100 us; carried on as far again it is \+6\.100 mV}
} -result {1 0 1}
test startup_bench-3.10 {no gate bus in the netlist: ngspice's error voids the run, named from ramp.log} -body {
    sb_void no_gate_bus vref_divider {^bandgap startup: void: ramp: ngspice: .*xdut\.gate_bus.*see ramp\.log$}
} -result {1 0 1}
test startup_bench-3.11 {an unknown subcircuit: ngspice's error voids the run at the transient, the first deck} -body {
    sb_void unknown_subckt unknown_subckt {^bandgap startup: void: ramp: ngspice: .*unknown subckt.*see ramp\.log$}
} -result {1 0 1}

# ----------------------------------------------------------------------------
#  Run settings
# ----------------------------------------------------------------------------

test startup_bench-4.1 {no SIGNOFF_RAMP_US: void, no figure} -body {
    sb_void no_ramp startup_follower {^bandgap startup: void: SIGNOFF_RAMP_US is not set$} drop SIGNOFF_RAMP_US
} -result {1 0 1}
test startup_bench-4.2 {SIGNOFF_RAMP_US of '1us', 0 or -1: void, no figure} -body {
    lmap {name ramp} {ramp_unit 1us ramp_zero 0 ramp_negative -1} {
        sb_void $name startup_follower "^bandgap startup: void: SIGNOFF_RAMP_US '$ramp' is not a positive number of us\$" ramp $ramp
    }
} -result {{1 0 1} {1 0 1} {1 0 1}}
test startup_bench-4.3 {SIGNOFF_OFFSET_MV of '5mV': void, no figure} -body {
    sb_void offset_unit startup_offset {^bandgap startup: void: SIGNOFF_OFFSET_MV '5mV' is not a number of mV$} offset 5mV
} -result {1 0 1}
test startup_bench-4.4 {an argument on the command line: usage, exit 1, no figure} -body {
    lassign [sb_case argument startup_follower args vref] status out
    list $status [dict size [sb_figures $out]] [string match "usage: *" $out]
} -result {1 0 1}
test startup_bench-4.5 {offset +5 mV: the .op reads 605 mV, the deck includes the rewritten netlist, the hand figure within 1 ns} -body {
    set near [sb_near offset_plus startup_offset [sb_offset_case 0.005 1.0] 1e-3 offset 5]
    set dir [file join $sb_out offset_plus run]
    set op [lindex [bandgap::read_table [file join $dir final_op.txt] [bandgap::op_columns] "" 1] 0 1]
    set deck [sb_read [file join $dir ramp.sp]]
    list $near [format %.4f $op] [regexp -line {^\* kc_bandgap bench ramp: .*, A1 offset 0\.005 V$} $deck] \
        [regexp {offset_netlist\.spice} $deck]
} -result {{0 1} 0.6050 1 1}
test startup_bench-4.6 {offset -5 mV: the .op reads 595 mV, the hand figure within 1 ns} -body {
    set near [sb_near offset_minus startup_offset [sb_offset_case -0.005 1.0] 1e-3 offset -5]
    set op [lindex [bandgap::read_table [file join $sb_out offset_minus run final_op.txt] [bandgap::op_columns] "" 1] 0 1]
    list $near [format %.4f $op]
} -result {{0 1} 0.5950}
test startup_bench-4.7 {a deck with two supply lines can't be ramped and fails} -body {
    set dir [file join $sb_out two_supplies]
    file mkdir $dir
    set bandgap::header [sb_header $dir ideal tt 27 1]
    set bandgap::netlist [file join $sb_cases startup_follower.spice]
    set bandgap::dir $dir
    set bandgap::extra [list "VDD  VDD 0 {vdd}"]
    try {
        list [catch {startup::ramp_deck 1e-6} msg] [string match "*no single supply line*" $msg]
    } finally {
        set bandgap::extra {}
    }
} -result {1 1}

# ----------------------------------------------------------------------------
#  The procs on made-up rows
# ----------------------------------------------------------------------------

# Rows {t vref vdd gate}: a 1 us ramp to 1.8 V, then VREF as given at
# t = 1, 2 .. us, the gate bus as given
proc sb_rows {vrefs {gates {}}} {
    set rows [list {0.0 0.0 0.0 0.0}]
    set k 0
    foreach v $vrefs {
        incr k
        set g [expr {[llength $gates] ? [lindex $gates [expr {$k - 1}]] : 0.0}]
        lappend rows [list [expr {$k * 1e-6}] $v 1.8 $g]
    }
    return $rows
}

test startup_bench-5.1 {entry: the last edge crossed, from above and from below, interpolated} -body {
    set above [sb_rows {0.60 0.62 0.60 0.60}]
    set below [sb_rows {0.60 0.58 0.60 0.60}]
    list [format %.4f [expr {[startup::entry $above 0.6 0.006] * 1e6}]] \
        [format %.4f [expr {[startup::entry $below 0.6 0.006] * 1e6}]]
} -result {2.7000 2.7000}
test startup_bench-5.2 {entry: two excursions of unequal size in both orders, the later one counts} -body {
    list [format %.4f [expr {[startup::entry [sb_rows {0.60 0.70 0.60 0.61 0.60 0.60}] 0.6 0.006] * 1e6}]] \
        [format %.4f [expr {[startup::entry [sb_rows {0.60 0.61 0.60 0.70 0.60 0.60}] 0.6 0.006] * 1e6}]]
} -result {4.4000 4.9400}
test startup_bench-5.3 {entry: a deviation of exactly the band is inside, 1e-6 V more is outside} -body {
    list [catch {startup::entry [sb_rows {0.5 0.625}] 0.5 0.125}] \
        [catch {startup::entry [sb_rows {0.5 0.625001}] 0.5 0.125} msg] [string match "did not start:*" $msg]
} -result {0 1 1}
test startup_bench-5.4 {settle: VREF in the band before VDD's crossing reads 0} -body {
    set rows {{0.0 0.0 0.0 0.0} {1e-6 0.6 1.0 0.0} {2e-6 0.6 1.8 0.0} {2e-4 0.6 1.8 0.0}}
    lindex [startup::settle $rows 0.6 1.8] 0
} -result 0.0
test startup_bench-5.5 {settle: VDD short of 1.62 V by 1 mV fails} -body {
    set rows {{0.0 0.0 0.0 0.0} {1e-6 0.6 1.619 0.0} {2e-4 0.6 1.619 0.0}}
    list [catch {startup::settle $rows 0.6 1.8} msg] [string match "VDD never reaches 1.6200 V*" $msg]
} -result {1 1}
test startup_bench-5.6 {settle: an entry 1.06 ns inside the last 100 us passes, 0.44 ns past them fails} -body {
    # VREF enters the band at 100.00094 us, 0.94 of the way along its last step
    set rows {{0.0 0.0 0.0 0.0} {1e-6 0.5 1.8 0.0} {100e-6 0.5 1.8 0.0} {100.001e-6 0.6 1.8 0.0}}
    set inside [list {*}$rows {200.002e-6 0.6 1.8 0.0}]
    set past [list {*}$rows {200.0005e-6 0.6 1.8 0.0}]
    list [format %.5f [expr {[lindex [startup::settle $inside 0.6 1.8] 0] * 1e6}]] \
        [catch {startup::settle $past 0.6 1.8} msg] [string match "did not start: *less than 100 us before the end*" $msg]
} -result {99.10094 1 1}
test startup_bench-5.7 {gate_slew: two peaks of unequal height in both orders, the higher counts} -body {
    set first  [sb_rows {0.6 0.6 0.6 0.6 0.6 0.6} {1.8 0.5 1.7 0.5 0.5 0.5}]
    set second [sb_rows {0.6 0.6 0.6 0.6 0.6 0.6} {1.7 0.5 1.8 0.5 0.5 0.5}]
    lmap rows [list $first $second] {
        lassign [startup::gate_slew $rows 1e-6 1.2] high t_high fall last fall_90
        list $high [format %.3f [expr {$t_high * 1e6}]] [format %.4f [expr {$fall * 1e6}]] $last \
            [format %.4f [expr {$fall_90 * 1e6}]]
    }
} -result {{1.8 1.000 0.9231 0.5 0.9000} {1.8 3.000 0.9231 0.5 0.9000}}
test startup_bench-5.8 {gate_slew: equal highs, the later counts; a fall 1 mV short of 1.2 V never counts} -body {
    set rows [sb_rows {0.6 0.6 0.6 0.6} {1.8 1.8 0.601 0.601}]
    lassign [startup::gate_slew $rows 1e-6 1.2] high t_high fall last fall_90
    list [format %.3f [expr {$t_high * 1e6}]] $fall [format %.4f [expr {$fall_90 * 1e6}]]
} -result {2.000 {} 0.9000}

# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

# A transient table as wrdata writes it: 0 to 501 us in steps of 1 us,
# VREF 0.6 V from 1 us on; edit {row text} changes it, "" drops a row
proc sb_table {name {header " time bg_vref bg_vdd bg_gate"} {edit {}}} {
    global sb_out
    set rows [list " 0.0e+00 0.0e+00 0.0e+00 0.0e+00"]
    for {set k 1} {$k <= 501} {incr k} {
        lappend rows [format " %.10e %.10e %.10e %.10e" [expr {$k * 1e-6}] 0.6 1.8 0.7]
    }
    foreach {k text} $edit {
        if {$text eq ""} { set rows [lreplace $rows $k $k] } else { lset rows $k $text }
    }
    return [sb_write [file join $sb_out $name.txt] "$header\n[join $rows \n]\n"]
}

test startup_bench-6.1 {a whole table reads: 502 rows, 0 to 501 us} -body {
    set rows [startup::read_tran [sb_table tran_good] 501e-6]
    list [llength $rows] [lindex $rows 0 0] [format %g [lindex $rows end 0]]
} -result {502 0.0 0.000501}
test startup_bench-6.2 {a table cut short, a garbled value, a wrong header or no table fails} -body {
    list [catch {startup::read_tran [sb_table tran_short " time bg_vref bg_vdd bg_gate" {501 ""}] 501e-6} a] \
        [string match "*cut short*" $a] \
        [catch {startup::read_tran [sb_table tran_nan " time bg_vref bg_vdd bg_gate" {9 " 9.0e-06 nan 1.8 0.7"}] 501e-6}] \
        [catch {startup::read_tran [sb_table tran_header " time bg_vdd bg_vref bg_gate"] 501e-6}] \
        [catch {startup::read_tran [file join $sb_out no_such_table.txt] 501e-6}]
} -result {1 1 1 1 1}
test startup_bench-6.3 {VREF 1.1 mV at t = 0 fails as no zero state, 0.9 mV passes; a first row past 0 fails} -body {
    list [catch {startup::read_tran [sb_table tran_hot " time bg_vref bg_vdd bg_gate" {0 " 0.0e+00 1.1e-03 0.0e+00 0.0e+00"}] 501e-6} a] \
        [string match "*does not start from 0 V*" $a] \
        [catch {startup::read_tran [sb_table tran_warm " time bg_vref bg_vdd bg_gate" {0 " 0.0e+00 0.9e-03 0.0e+00 0.0e+00"}] 501e-6}] \
        [catch {startup::read_tran [sb_table tran_late " time bg_vref bg_vdd bg_gate" {0 ""}] 501e-6} b] \
        [string match "*first row is at 1e-06 s, not 0*" $b]
} -result {1 1 0 1 1}
test startup_bench-6.4 {a time that falls fails, naming the line} -body {
    list [catch {startup::read_tran [sb_table tran_order " time bg_vref bg_vdd bg_gate" {20 " 1.5e-05 0.6 1.8 0.7"}] 501e-6} msg] \
        [string match "*line 22: time 1.5e-05 s falls*" $msg]
} -result {1 1}

# ----------------------------------------------------------------------------
#  Summary of the hazard runs
# ----------------------------------------------------------------------------

test startup_bench-7.1 {summarize: the slowest run of each corner, unequal values in both orders} -body {
    set records {
        {tt 0 1 1 1 40.5 ""} {tt 100 1 2 1 42.25 ""}
        {ss 0 1 1 1 50.0 ""} {ss 0 1000 2 1 49.0 ""}
    }
    lassign [hazard::summarize $records] runs started corners
    list $runs $started [dict get $corners tt] [dict get $corners ss]
} -result {4 4 {2 2 42.25 {100 1 2}} {2 2 50.0 {0 1 1}}}
test startup_bench-7.2 {summarize: a run that did not start is counted, never dropped, and never the slowest} -body {
    lassign [hazard::summarize {{ff 0 1 1 0 - "void"} {ff 0 1 2 1 30.0 ""} {fs 0 1 1 0 - "void"}}] runs started corners
    list $runs $started [dict get $corners ff] [dict get $corners fs]
} -result {3 1 {2 1 30.0 {0 1 2}} {1 0 {} {}}}
test startup_bench-7.3 {outcome: one figure and status 0 start; a void, a status 0 without a figure or two figures do not} -body {
    list [hazard::outcome 0 "note: x\nt_settle_us = 38.4387\n"] \
        [hazard::outcome 1 "note: x\nbandgap startup: void: did not start: VREF ends at 0.00000 V\n"] \
        [lindex [hazard::outcome 0 "note: x\n"] 0] \
        [lindex [hazard::outcome 0 "t_settle_us = 1.0\nt_settle_us = 2.0\n"] 0] \
        [lindex [hazard::outcome 0 "t_settle_us = fast\n"] 0]
} -result {{1 38.4387 {}} {0 - {bandgap startup: void: did not start: VREF ends at 0.00000 V}} 0 0 0}
test startup_bench-7.4 {outcome: a guard's void keeps the guard lines in its reason} -body {
    lindex [hazard::outcome 1 "guards at op: x\nguard failed: window: y\nguard failed: current floor: z\nbandgap startup: void: a guard failed, no figure\n"] 2
} -result {guard failed: window: y | guard failed: current floor: z | bandgap startup: void: a guard failed, no figure}
test startup_bench-7.5 {the report lists every run that did not start, by name, with VREF at the transient's end} -body {
    set lines [hazard::report stamp {{sf 100 1000 7 0 - "bandgap startup: void: x" 0.61000} {sf 0 1 1 1 20.0 "" 0.60000}} 10 2]
    list [lsearch -inline $lines "Void:*"] [string match "1 of 2 runs started.*" [lindex $lines end-1]]
} -result {{Void: sf_100_1000_s07: bandgap startup: void: x; VREF at the transient's end 0.61000 V.} 1}
test startup_bench-7.6 {last_vref: the transient's last VREF, or - when its table is missing} -body {
    list [hazard::last_vref [file join $sb_out follower_1 run]] [hazard::last_vref [file join $sb_out no_such_run]]
} -result {0.60000 -}

# ----------------------------------------------------------------------------
#  The project's cells, kit models
# ----------------------------------------------------------------------------

test startup_bench-8.1 {kc_bandgap at tt, 0 C, 1 us ramp: starts, t_settle 1 to 200 us} -body {
    lassign [sb_result real_tt_0_1] status out
    set figures [sb_figures $out]
    if {$status != 0 || [dict keys $figures] ne {t_settle_us}} { error "status $status, output:\n$out" }
    set t [dict get $figures t_settle_us]
    expr {$t > 1 && $t < 200}
} -result 1
test startup_bench-8.2 {kc_bandgap at tt, 0 C, 1 ms ramp: starts, t_settle 0 to 200 us} -body {
    lassign [sb_result real_tt_0_1000] status out
    set figures [sb_figures $out]
    if {$status != 0 || [dict keys $figures] ne {t_settle_us}} { error "status $status, output:\n$out" }
    set t [dict get $figures t_settle_us]
    expr {$t >= 0 && $t < 200}
} -result 1
test startup_bench-8.3 {drop_startup wrote the copy without XMS1* to XMS5*} -body {
    list $sb_drop [llength [lsearch -all -regexp -nocase [split [sb_read $sb_open_nostart] \n] {^XMS}]]
} -result {0 0}

# Status, figure count and the last VREF of the transient below 10 mV, of
# a run of the copy without start-up
proc sb_dead {name} {
    lassign [sb_result $name] status out
    list $status [dict size [sb_figures $out]] [regexp -line {void} $out] [expr {[sb_last_vref $name] < 0.01}]
}
test startup_bench-8.4 {no start-up stage, tt, 27 C, 1 us ramp: void, the transient from 0 V stays dead} -body {
    sb_dead nostart_tt_27_1
} -result {1 0 1 1}
test startup_bench-8.5 {no start-up stage, tt, 27 C, 1 ms ramp: void, the transient from 0 V stays dead} -body {
    sb_dead nostart_tt_27_1000
} -result {1 0 1 1}
test startup_bench-8.6 {no start-up stage, ss, 0 C, 1 us ramp: void, the transient from 0 V stays dead} -body {
    sb_dead nostart_ss_0_1
} -result {1 0 1 1}
test startup_bench-8.7 {no start-up stage, ff, 100 C, 1 ms ramp: void, the transient from 0 V stays dead} -body {
    sb_dead nostart_ff_100_1000
} -result {1 0 1 1}

# Every run ended, its output kept in its folder
foreach sb_name [array names sb_jobs] { sb_result $sb_name }
