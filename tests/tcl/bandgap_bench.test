# ============================================================================
#  bandgap_bench.test -- tests of the DC benches of kc_bandgap
# ============================================================================
#
# benches/bandgap.tcl run as signoff runs a command bench: from the
# project's root, with a made-up SIGNOFF_* environment, a header written
# here and a run folder under $kt_out/bandgap. Cases of ideal elements
# (tests/cases/benches/) against hand figures, guards just inside and
# just outside their limits, missing and garbled input, and the project's
# cells at tt 27 C with the kit's models: live, with a dead gate bus, and
# without the start-up stage (tests/faults/drop_startup.tcl, on a copy).
# The runs on the cells take a few seconds each; they are started together when this file is read, each in its own folder with
# one ngspice thread, and every test that reads one waits for it.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches bandgap.tcl]

set bb_cases  [file join $kt_root tests cases benches]
set bb_out    [file normalize [file join $kt_out bandgap]]
set bb_script [file join $kt_root benches bandgap.tcl]
file delete -force $bb_out
file mkdir $bb_out

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

proc bb_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Header of a run: ideal cases only .temp and .param vdd; kit cases the
# models of kit.tcl's head at tt with the kit's own body, seed, .temp and
# .param vdd, as signoff writes them.
proc bb_header {dir kind} {
    global kt_root
    set text ""
    if {$kind eq "kit"} {
        set text [exec [info nameofexecutable] [file join $kt_root benches kit.tcl] head tt -body ""]
        append text "\n.option seed=1\n"
    }
    append text ".temp 27\n.param vdd=1.8\n"
    return [bb_write [file join $dir header.sp] $text]
}

# Netlist of the project's cells, from cells/ and case files in order
proc bb_netlist {dir files} {
    set text ""
    foreach p $files {
        set f [open $p r]
        append text [read $f] \n
        close $f
    }
    return [bb_write [file join $dir netlist.spice] $text]
}

# Starts the bench in $kt_out/bandgap/NAME/run with netlist and a header
# of kind ideal or kit; drop names SIGNOFF_* variables left unset.
proc bb_start {name bench netlist {kind ideal} {drop {}}} {
    global bb_out bb_script bb_jobs kt_root
    set dir [file join $bb_out $name]
    file mkdir [file join $dir run]
    set vars [dict create \
        SIGNOFF_HEADER  [bb_header $dir $kind] \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     [file join $dir run] \
        SIGNOFF_CORNER  tt \
        SIGNOFF_PROCESS tt \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_TEMP    27 \
        SIGNOFF_SEED    ""]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    dict for {k v} $vars {
        if {$k ni $drop} { set ::env($k) $v }
    }
    set old [pwd]
    cd $kt_root
    try {
        set chan [open |[list [info nameofexecutable] $bb_script $bench 2>@1] r]
    } finally {
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set bb_jobs($name) [list chan $chan dir $dir]
}

# Waits for run NAME; returns {status output}, status the exit status
proc bb_result {name} {
    global bb_jobs
    set job $bb_jobs($name)
    if {[dict exists $job result]} { return [dict get $job result] }
    set chan [dict get $job chan]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    bb_write [file join [dict get $job dir] output.txt] $out
    dict set bb_jobs($name) result [list $status $out]
    return [list $status $out]
}

proc bb_run {name bench netlist {kind ideal} {drop {}}} {
    bb_start $name $bench $netlist $kind $drop
    return [bb_result $name]
}

# Lines of the form 'name = number', as a dict
proc bb_figures {out} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    return $figures
}

# {status figures} of a run on a case file
proc bb_case {name bench case} {
    global bb_cases
    lassign [bb_run $name $bench [file join $bb_cases $case.spice]] status out
    return [list $status [bb_figures $out]]
}

# The one figure NAME of a run that passed, else an error with its output
proc bb_figure {run figure} {
    lassign [bb_result $run] status out
    set figures [bb_figures $out]
    if {$status != 0 || [dict keys $figures] ne [list $figure]} {
        error "run $run: status $status, output:\n$out"
    }
    return [dict get $figures $figure]
}

# Box method by hand on VREF = v0 (1 + tc1 d + tc2 d^2), d = T - 27, at
# T = 0, 5 .. 100 C, the mean over the 21 points
proc bb_hand_tc {v0 tc1 tc2} {
    set vs {}
    for {set t 0} {$t <= 100} {incr t 5} {
        set d [expr {$t - 27.0}]
        lappend vs [expr {$v0 * (1 + $tc1 * $d + $tc2 * $d * $d)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$vs] / 21.0}]
    set span [expr {[tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]}]
    return [expr {$span / ($mean * 100.0) * 1e6}]
}

# ----------------------------------------------------------------------------
#  Runs on the project's cells, started together
# ----------------------------------------------------------------------------

set bb_cells [file join $kt_root cells]
foreach bb_name {real dead nostart} { file mkdir [file join $bb_out netlist_$bb_name] }
set bb_real [bb_netlist [file join $bb_out netlist_real] \
    [list [file join $bb_cells kc_bandgap.spice] [file join $bb_cells kc_bandgap_open.spice]]]
set bb_dead [bb_netlist [file join $bb_out netlist_dead] \
    [list [file join $bb_cases dead_gate_bus.spice] [file join $bb_cells kc_bandgap_open.spice]]]

# drop_startup on a copy of kc_bandgap_open
set bb_open_nostart [file join $bb_out netlist_nostart kc_bandgap_open.spice]
set bb_drop [list [catch {exec [info nameofexecutable] [file join $kt_root tests faults drop_startup.tcl] \
    [file join $bb_cells kc_bandgap_open.spice] $bb_open_nostart 2>@1} msg] $msg]
set bb_nostart [bb_netlist [file join $bb_out netlist_nostart] \
    [list [file join $bb_cells kc_bandgap.spice] $bb_open_nostart]]

foreach bb_bench {vref idd tc vdd} { bb_start real_$bb_bench $bb_bench $bb_real kit }
foreach bb_bench {vref idd tc}     { bb_start dead_$bb_bench $bb_bench $bb_dead kit }
bb_start nostart_vdd vdd $bb_nostart kit

# ----------------------------------------------------------------------------
#  Interface
# ----------------------------------------------------------------------------

test bandgap_bench-1.1 {an unknown bench fails and names the known ones} -body {
    lassign [bb_run unknown_bench nosuch [file join $bb_cases vref_divider.spice]] status out
    list $status [dict size [bb_figures $out]] [string match "*known: vref, idd, tc, vdd*" $out]
} -result {1 0 1}
test bandgap_bench-1.2 {no SIGNOFF_NETLIST fails with no figure} -body {
    lassign [bb_run no_netlist vref [file join $bb_cases vref_divider.spice] ideal SIGNOFF_NETLIST] status out
    list $status [dict size [bb_figures $out]] [string match "*SIGNOFF_NETLIST is not set*" $out]
} -result {1 0 1}
test bandgap_bench-1.3 {a netlist file that does not exist fails with no figure} -body {
    lassign [bb_run missing_netlist vref [file join $bb_cases no_such_case.spice]] status out
    list $status [dict size [bb_figures $out]] [string match "*SIGNOFF_NETLIST: no readable file*" $out]
} -result {1 0 1}
test bandgap_bench-1.4 {no SIGNOFF_HEADER or no SIGNOFF_DIR fails with no figure} -body {
    set a [bb_run no_header vref [file join $bb_cases vref_divider.spice] ideal SIGNOFF_HEADER]
    set b [bb_run no_dir vref [file join $bb_cases vref_divider.spice] ideal SIGNOFF_DIR]
    list [lindex $a 0] [dict size [bb_figures [lindex $a 1]]] [lindex $b 0] [dict size [bb_figures [lindex $b 1]]]
} -result {1 0 1 0}
test bandgap_bench-1.5 {an ngspice error (an unknown subcircuit) voids the run, named from its log} -body {
    lassign [bb_run unknown_subckt vref [file join $bb_cases unknown_subckt.spice]] status out
    list $status [dict size [bb_figures $out]] [string match "*Error: unknown subckt*see vref.log*" $out]
} -result {1 0 1}
test bandgap_bench-1.6 {a guard probe that does not resolve voids the run} -body {
    bb_case no_probe vref no_probe
} -result {1 {}}
test bandgap_bench-1.7 {a deck that stops before its analysis voids the run} -body {
    lassign [bb_run early_quit vref [file join $bb_cases early_quit.spice]] status out
    list $status [dict size [bb_figures $out]] [string match "*did not finish the control script*" $out]
} -result {1 0 1}
test bandgap_bench-1.8 {the run folder keeps deck, log, table, body and a one-thread .spiceinit} -body {
    bb_case folder vref vref_divider
    set dir [file join $bb_out folder run]
    set f [open [file join $dir .spiceinit] r]
    set init [read $f]
    close $f
    set f [open [file join $dir vref.sp] r]
    set deck [read $f]
    close $f
    list [lsort [glob -tails -directory $dir *]] [regexp -line {^set num_threads=1$} $init] \
        [regexp {\.include "[^"]*kc_res_xhigh_po\.spice"\n\.include "[^"]*header\.sp"\n} $deck] \
        [regexp -line {^XDUT VDD 0 VREF kc_bandgap$} $deck] [regexp -line {^CL +VREF 0 1p$} $deck]
} -result {{kc_res_xhigh_po.spice vref.log vref.sp vref_op.txt} 1 1 1 1}

# ----------------------------------------------------------------------------
#  vref and idd
# ----------------------------------------------------------------------------

test bandgap_bench-2.1 {vref: an ideal 2:1 divider at 1.8 V gives 600 mV} -body {
    bb_case divider vref vref_divider
} -result {0 {vref_mv 600.0000}}
test bandgap_bench-2.2 {the guard values are printed on a line not in 'name = number' form} -body {
    lassign [bb_result divider] status out
    set line [lsearch -inline -regexp [split $out \n] {^guards }]
    list [regexp {VREF 0\.60000 V, PTAT 53\.800 mV} $line] [regexp {^\S+ = \S+$} $line]
} -result {1 0}
test bandgap_bench-2.3 {idd: divider and resistor from VDD to VSS give 1.8 V / 1.8 MOhm + 1.8 V / 150 kOhm = 13 uA} -body {
    bb_case resistor idd idd_resistor
} -result {0 {idd_ua 13.0000}}

# ----------------------------------------------------------------------------
#  tc
# ----------------------------------------------------------------------------

test bandgap_bench-3.1 {hand figure: tc1 = 1e-3 over 0 to 100 C is 977.52 ppm/C, the mean 23 C above 27 C} {
    list [format %.2f [bb_hand_tc 0.6 1e-3 0]] [format %.2f [expr {1e3 / (1 + 23e-3)}]]
} {977.52 977.52}
test bandgap_bench-3.2 {tc: a rising curve, tc1 = 1e-3, gives the hand figure} -body {
    lassign [bb_case rising tc tc_rising] status figures
    list $status [expr {abs([dict get $figures tc_ppm] - [bb_hand_tc 0.6 1e-3 0]) < 0.01}]
} -result {0 1}
test bandgap_bench-3.3 {tc: a falling curve, tc1 = -1e-3, gives the hand figure (1023.54 ppm/C)} -body {
    lassign [bb_case falling tc tc_falling] status figures
    list $status [expr {abs([dict get $figures tc_ppm] - [bb_hand_tc 0.6 -1e-3 0]) < 0.01}] \
        [format %.2f [bb_hand_tc 0.6 -1e-3 0]]
} -result {0 1 1023.54}
test bandgap_bench-3.4 {tc: a bowed curve, its top at 40 C, gives the hand figure} -body {
    lassign [bb_case bowed tc tc_bowed] status figures
    list $status [expr {abs([dict get $figures tc_ppm] - [bb_hand_tc 0.6 52e-6 -2e-6]) < 0.01}]
} -result {0 1}
test bandgap_bench-3.5 {box_tc picks max and min in both orders} -body {
    set a [bandgap::box_tc {0 50 100} {0.59 0.60 0.61}]
    set b [bandgap::box_tc {0 50 100} {0.61 0.60 0.59}]
    set c [bandgap::box_tc {0 50 100} {0.60 0.61 0.59}]
    list [format %.3f $a] [expr {$a == $b && $b == $c}]
} -result {333.333 1}
test bandgap_bench-3.6 {box_tc on one point or unequal lists fails} -body {
    list [catch {bandgap::box_tc {27} {0.6}}] [catch {bandgap::box_tc {0 100} {0.6}}]
} -result {1 1}
test bandgap_bench-3.7 {tc: the current floor is held at every temperature: 19.93 mV at 100 C alone voids} -body {
    lassign [bb_run floor_hot_tc tc [file join $bb_cases tc_floor_hot.spice]] status out
    list $status [dict size [bb_figures $out]] \
        [regexp {guard failed: current floor: PTAT below 20 mV: 19\.930 mV at 100 C\n} $out]
} -result {1 0 1}
test bandgap_bench-3.8 {the same case at 27 C, 21.5 mV, passes vref} -body {
    bb_case floor_hot_vref vref tc_floor_hot
} -result {0 {vref_mv 600.0000}}

# ----------------------------------------------------------------------------
#  vdd
# ----------------------------------------------------------------------------

test bandgap_bench-4.1 {vdd: a knee at 1.2 V, 0.15 V/V below it, gives 1.19 V} -body {
    bb_case knee vdd vdd_knee
} -result {0 {vdd_min_v 1.190}}
test bandgap_bench-4.2 {vdd: 2.1 mV low at 1.50 V alone gives 1.51 V} -body {
    bb_case sag_2p1 vdd vdd_sag_2p1
} -result {0 {vdd_min_v 1.510}}
test bandgap_bench-4.3 {vdd: 2.1 mV high at 1.50 V alone gives 1.51 V} -body {
    bb_case rise_2p1 vdd vdd_rise_2p1
} -result {0 {vdd_min_v 1.510}}
test bandgap_bench-4.4 {vdd: 1.9 mV low at 1.50 V stays inside the band: 1.19 V} -body {
    bb_case sag_1p9 vdd vdd_sag_1p9
} -result {0 {vdd_min_v 1.190}}
test bandgap_bench-4.5 {vdd: 1.9 mV high at 1.50 V stays inside the band: 1.19 V} -body {
    bb_case rise_1p9 vdd vdd_rise_1p9
} -result {0 {vdd_min_v 1.190}}
test bandgap_bench-4.6 {vdd_min: no point within the band at the sweep's end fails} -body {
    set sweep {{1.78 0.6} {1.79 0.6} {1.80 0.6021}}
    list [catch {bandgap::vdd_min $sweep 0.6 0.002} msg] [string match "*no swept VDD*2.1000 mV*" $msg]
} -result {1 1}
test bandgap_bench-4.7 {vdd_min: unequal values in both orders, the lowest point of the last run in band} -body {
    set up   {{1.0 0.597} {1.1 0.6015} {1.2 0.597} {1.3 0.6015} {1.4 0.6}}
    set down {{1.0 0.603} {1.1 0.5985} {1.2 0.603} {1.3 0.5985} {1.4 0.6}}
    list [bandgap::vdd_min $up 0.6 0.002] [bandgap::vdd_min $down 0.6 0.002]
} -result {1.3 1.3}

# ----------------------------------------------------------------------------
#  Guards
# ----------------------------------------------------------------------------

test bandgap_bench-5.1 {window: VREF 0.401 V passes} -body {
    bb_case window_low_in vref guard_window_low_in
} -result {0 {vref_mv 401.0000}}
test bandgap_bench-5.2 {window: VREF 0.399 V voids, naming the guard and the value} -body {
    lassign [bb_run window_low_out vref [file join $bb_cases guard_window_low_out.spice]] status out
    list $status [dict size [bb_figures $out]] [regexp {guard failed: window: VREF outside 0.4 to 0.8 V: 0\.39900 V at op} $out]
} -result {1 0 1}
test bandgap_bench-5.3 {window: VREF 0.799 V passes} -body {
    bb_case window_high_in vref guard_window_high_in
} -result {0 {vref_mv 799.0000}}
test bandgap_bench-5.4 {window: VREF 0.801 V voids, naming the guard and the value} -body {
    lassign [bb_run window_high_out vref [file join $bb_cases guard_window_high_out.spice]] status out
    list $status [dict size [bb_figures $out]] [regexp {guard failed: window: VREF outside 0.4 to 0.8 V: 0\.80100 V at op} $out]
} -result {1 0 1}
test bandgap_bench-5.5 {current floor: PTAT 20.1 mV passes} -body {
    bb_case floor_in vref guard_floor_in
} -result {0 {vref_mv 600.0000}}
test bandgap_bench-5.6 {current floor: PTAT 19.9 mV voids, naming the guard and the value} -body {
    lassign [bb_run floor_out vref [file join $bb_cases guard_floor_out.spice]] status out
    list $status [dict size [bb_figures $out]] [regexp {guard failed: current floor: PTAT below 20 mV: 19\.900 mV at op} $out]
} -result {1 0 1}

# ----------------------------------------------------------------------------
#  Tables and logs
# ----------------------------------------------------------------------------

set bb_columns {bg_vref bg_ptat}
test bandgap_bench-6.1 {a whole table reads, scale first} -body {
    set rows [bandgap::read_table [file join $bb_cases table_good.txt] $bb_columns temp-sweep 3]
    list [llength $rows] [lindex $rows end 0] [format %.4f [lindex $rows 1 1]]
} -result {3 100.0 0.6025}
test bandgap_bench-6.2 {a table cut short by a row fails} -body {
    bandgap::read_table [file join $bb_cases table_cut_rows.txt] $bb_columns temp-sweep 3
} -returnCodes error -match glob -result {*2 rows, need 3*}
test bandgap_bench-6.3 {a table cut short inside a row fails} -body {
    bandgap::read_table [file join $bb_cases table_cut_line.txt] $bb_columns temp-sweep 3
} -returnCodes error -match glob -result {*line 4: 2 values, need 3*}
test bandgap_bench-6.4 {a garbled value fails} -body {
    bandgap::read_table [file join $bb_cases table_garbled.txt] $bb_columns temp-sweep 3
} -returnCodes error -match glob -result {*line 3: '6.0254072343e-01x' is not a number*}
test bandgap_bench-6.5 {a wrong header, an empty table and a missing one fail} -body {
    list [catch {bandgap::read_table [file join $bb_cases table_header.txt] $bb_columns temp-sweep 3}] \
        [catch {bandgap::read_table [file join $bb_cases table_empty.txt] $bb_columns temp-sweep 3}] \
        [catch {bandgap::read_table [file join $bb_cases no_such_table.txt] $bb_columns temp-sweep 3}]
} -result {1 1 1}
test bandgap_bench-6.6 {log: the resistor body's rejected trial points are counted, not faults} -body {
    set f [open [file join $bb_cases log_rejected.txt] r]
    set text [read $f]
    close $f
    bandgap::log_faults $text
} -result {{} 2}
test bandgap_bench-6.7 {log: the same sqrt error elsewhere, alone, or another function's, is a fault} -body {
    set out {}
    foreach case {log_sqrt_elsewhere log_sqrt_alone log_pow} {
        set f [open [file join $bb_cases $case.txt] r]
        lappend out [llength [lindex [bandgap::log_faults [read $f]] 0]]
        close $f
    }
    set out
} -result {1 1 1}
test bandgap_bench-6.8 {log: a failed measure and an aborted analysis are faults} -body {
    set out {}
    foreach case {log_measure_failed log_aborted} {
        set f [open [file join $bb_cases $case.txt] r]
        lappend out [lindex [bandgap::log_faults [read $f]] 0]
        close $f
    }
    set out
} -result {{{vmin                =   failed}} {{op simulation(s) aborted}}}

# ----------------------------------------------------------------------------
#  The project's cells at tt 27 C, kit models
# ----------------------------------------------------------------------------

test bandgap_bench-7.1 {kc_bandgap: vref passes, 550 to 650 mV} -body {
    set v [bb_figure real_vref vref_mv]
    expr {$v > 550 && $v < 650}
} -result 1
test bandgap_bench-7.2 {kc_bandgap: idd passes, 5 to 20 uA} -body {
    set v [bb_figure real_idd idd_ua]
    expr {$v > 5 && $v < 20}
} -result 1
test bandgap_bench-7.3 {kc_bandgap: tc passes, 0 to 100 ppm/C} -body {
    set v [bb_figure real_tc tc_ppm]
    expr {$v >= 0 && $v < 100}
} -result 1
test bandgap_bench-7.4 {kc_bandgap: vdd passes, 0.9 to 1.3 V, the sweep never stopped} -body {
    set v [bb_figure real_vdd vdd_min_v]
    lassign [bb_result real_vdd] status out
    list [expr {$v > 0.9 && $v <= 1.3}] [regexp {gave up on a sweep point} $out]
} -result {1 0}
# Status, figure count and both guards named, of a dead run
proc bb_dead {run} {
    lassign [bb_result $run] status out
    list $status [dict size [bb_figures $out]] [regexp {guard failed: window} $out] \
        [regexp {guard failed: current floor} $out]
}
test bandgap_bench-7.5 {gate bus tied to VDD (design review W3): vref voids on both guards} -body {
    bb_dead dead_vref
} -result {1 0 1 1}
test bandgap_bench-7.6 {gate bus tied to VDD: idd voids on both guards} -body {
    bb_dead dead_idd
} -result {1 0 1 1}
test bandgap_bench-7.7 {gate bus tied to VDD: tc voids on both guards} -body {
    bb_dead dead_tc
} -result {1 0 1 1}
test bandgap_bench-7.8 {drop_startup removes XMS1* to XMS5* and nothing else} -body {
    lassign $bb_drop status msg
    set f [open [file join $bb_cells kc_bandgap_open.spice] r]
    set before [split [read $f] \n]
    close $f
    set f [open $bb_open_nostart r]
    set after [split [read $f] \n]
    close $f
    set gone {}
    foreach l $before {
        if {$l ni $after} { lappend gone [lindex [regexp -inline {^\S*} $l] 0] }
    }
    list $status [llength [lsearch -all -regexp -nocase $after {^XMS}]] \
        [llength [lsearch -all -regexp -nocase -not $gone {^XMS[1-5]}]] [expr {[llength $gone] > 0}]
} -result {0 0 0 1}
test bandgap_bench-7.9 {drop_startup on a netlist with no start-up stage fails} -body {
    catch {exec [info nameofexecutable] [file join $kt_root tests faults drop_startup.tcl] \
        [file join $bb_cases vref_divider.spice] [file join $bb_out dropped.spice] 2>@1} msg
    list [string match "*no instance XMS1*" $msg] [file exists [file join $bb_out dropped.spice]]
} -result {1 0}
test bandgap_bench-7.10 {no start-up stage: the upward sweep voids at its last point, no figure} -body {
    lassign [bb_result nostart_vdd] status out
    list $status [dict size [bb_figures $out]] \
        [regexp {guard failed: window: VREF outside 0.4 to 0.8 V: [^\n]*at 1.8 V \(sweep's last point\)} $out]
} -result {1 0 1}

# Every run on the cells ended, its output kept in its folder
foreach bb_name [array names bb_jobs] { bb_result $bb_name }
