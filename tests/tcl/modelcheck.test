# ============================================================================
#  modelcheck.test -- tests of checks/modelcheck.tcl, the model-bin check
# ============================================================================
#
# Logs of tests/cases/modelcheck/ read against the faults they must give,
# the deck's parts, inputs that can't be run, one-device cells and
# made-up cells run by ngspice, and an .op of both bandgap schematics at
# each corner, 27 C. Each run has its own folder under $kt_out/modelcheck
# and the corrected body written there from the installed kit.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root checks modelcheck.tcl]

set mc_cases  [file join $kt_root tests cases modelcheck]
set mc_out    [file normalize [file join $kt_out modelcheck]]
set mc_script [file join $kt_root checks modelcheck.tcl]
set mc_open   [file join $kt_root cells kc_bandgap_open.spice]
set mc_closed [file join $kt_root cells kc_bandgap.spice]
file delete -force $mc_out
file mkdir $mc_out
set mc_body [kit::write_xhigh_po [file join $mc_out kc_res_xhigh_po.spice]]

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

# A case log, read
proc mc_log {name} {
    global mc_cases
    set f [open [file join $mc_cases $name] r]
    set text [read $f]
    close $f
    return [modelcheck::read_log $text]
}

# Faults of a case log, with the port nodes VDD and VREF
proc mc_log_faults {name {status 0}} {
    return [modelcheck::faults [mc_log $name] {VDD 0 VREF} $status]
}

# Runs the check on a cell of a case file (or of a whole path) in its
# own folder; returns {status faults}
proc mc_run {name netlist cell corner args} {
    global mc_cases mc_out mc_body
    if {[file pathtype $netlist] ne "absolute"} { set netlist [file join $mc_cases $netlist] }
    set r [modelcheck::run $netlist $cell $corner -body $mc_body -dir [file join $mc_out $name] {*}$args]
    return [list [dict get $r status] [dict get $r faults]]
}

# Exit status of the command line with args
proc mc_exit {args} {
    global mc_script
    if {![catch {exec [info nameofexecutable] $mc_script {*}$args 2>@1} out o]} { return 0 }
    set code [dict get $o -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} { return "did not run: $out" }
    return [lindex $code end]
}

# ---- logs ----------------------------------------------------------------

test modelcheck-1.1 {a log with an operating point and a rejected trial point passes} -body {
    list [mc_log_faults log_pass.txt] [dict get [mc_log log_pass.txt] rejected]
} -result {{} 1}
test modelcheck-1.2 {a fatal parameter is named with its device and bin} -body {
    lindex [mc_log_faults log_fatal.txt] 0
} -result {fatal parameter: Pclm = -0.00102272 is not positive (device xdut.x1.xms1_1_4, bin pshort_model.41)}
test modelcheck-1.3 {the fatal run's abort line and missing result are faults too} -body {
    lrange [mc_log_faults log_fatal.txt] 1 end
} -result {{ngspice error: log line 11: op simulation(s) aborted} {no result: the .op left no operating point (current plot 'const')}}
test modelcheck-1.4 {a fatal line with no closing lines still fails, device not named} -body {
    lindex [mc_log_faults log_fatal_unnamed.txt] 0
} -result {fatal parameter: Pclm = -0.00432268 is not positive (device not named in the log, bin nshort_model.41)}
test modelcheck-1.5 {a parameter warning alone passes} -body {
    mc_log_faults log_warning_only.txt
} -result {}
test modelcheck-1.6 {-nan in the printed values fails, naming the node} -body {
    mc_log_faults log_nan_print.txt
} -result {{NaN: log line 5: xdut.x1.su = -nan}}
test modelcheck-1.7 {inf at a port node fails} -body {
    mc_log_faults log_inf_print.txt
} -result {{NaN: log line 4: vref = inf}}
test modelcheck-1.8 {-nan in the log's last node voltages fails} -body {
    lindex [mc_log_faults log_nan_table.txt] 0
} -result {NaN: log line 9: xdut.n                                         -nan                 -nan}
test modelcheck-1.9 {a sqrt error with no resistor body line below it fails} -body {
    mc_log_faults log_sqrt_alone.txt
} -result {{ngspice error: log line 1: Error: -7948.82 out of range for sqrt}}
test modelcheck-1.10 {a sqrt error in another element than the resistor body fails} -body {
    mc_log_faults log_sqrt_elsewhere.txt
} -result {{ngspice error: log line 1: Error: -7948.82 out of range for sqrt}}
test modelcheck-1.11 {an unknown subcircuit fails on ngspice's error} -body {
    lindex [mc_log_faults log_unknown_subckt.txt] 0
} -result {ngspice error: log line 1: Error: unknown subckt: xdut.xu1 vdd 0 missing_cell}
test modelcheck-1.12 {a log cut short fails: the control script did not finish} -body {
    mc_log_faults log_cut.txt
} -result {{no result: the control script did not finish}}
test modelcheck-1.13 {a port node not printed fails} -body {
    mc_log_faults log_no_node.txt
} -result {{no result: node VREF is not printed}}
test modelcheck-1.14 {a printed line not 'name = value' fails} -body {
    mc_log_faults log_garbled.txt
} -result {{garbled result: log line 5: 'xdut.x1.n3 6.9571030000e-01' is not 'name = value'}}
test modelcheck-1.15 {VDD 0.9 uV high passes, 1.1 uV high or low fails} -body {
    list [mc_log_faults log_vdd_in.txt] [mc_log_faults log_vdd_out.txt] [mc_log_faults log_vdd_low.txt]
} -result {{} {{no result: VDD is 1.8000011000e+00 V, not 1.8 V}} {{no result: VDD is 1.7999989000e+00 V, not 1.8 V}}}
test modelcheck-1.16 {a non-zero exit status alone fails} -body {
    mc_log_faults log_pass.txt 1
} -result {{ngspice exit status 1}}
test modelcheck-1.17 {an empty log fails} -body {
    modelcheck::faults [modelcheck::read_log ""] {VDD 0} 0
} -result {{no result: the control script did not finish}}

# ---- deck and inputs -------------------------------------------------------

test modelcheck-2.1 {the .spiceinit is the project's without ng_nomodcheck} -body {
    set ours [modelcheck::spiceinit]
    set project [kit::spiceinit]
    list [regexp {ng_nomodcheck} $ours] [regexp -line {^set num_threads=1$} $ours] \
        [expr {[regsub -all -line {^set ng_nomodcheck\n} $project ""] eq $ours}]
} -result {0 1 1}
test modelcheck-2.2 {kc_bandgap_open's OTA_OUT is tied to GATE_BUS, VSS is ground} -body {
    modelcheck::nodes kc_bandgap_open [modelcheck::ports [list $mc_open] kc_bandgap_open]
} -result {VDD VDD VSS 0 VREF VREF OTA_OUT GATE_BUS GATE_BUS GATE_BUS}
test modelcheck-2.3 {the deck: models, both files, the cell, VDD, temperature, control} -body {
    set files [list $mc_closed $mc_open]
    set map [modelcheck::nodes kc_bandgap [modelcheck::ports $files kc_bandgap]]
    set d [modelcheck::deck $files kc_bandgap $map ss 100 $mc_body]
    list [regexp -line {^XDUT VDD 0 VREF kc_bandgap$} $d] [regexp -line {^VDD  VDD 0 1\.8$} $d] \
        [regexp -line {^\.temp 100$} $d] [regexp -line "^\\.include \"[string map {. \\.} $mc_body]\"$" $d] \
        [regexp -line {^\.include ".*/cells/kc_bandgap\.spice"$} $d] \
        [regexp -line {^\.include ".*/cells/kc_bandgap_open\.spice"$} $d] \
        [regexp -line {parameters_fet_ss\.spice"$} $d] [regexp -line {^op$} $d]
} -result {1 1 1 1 1 1 1 1}
test modelcheck-2.4 {a missing netlist can't run} -body {
    mc_run missing no_such_file.spice no_such ss
} -returnCodes error -match glob -result {modelcheck: can't read '*no_such_file.spice'}
test modelcheck-2.5 {a cell the netlist does not define can't run} -body {
    mc_run nocell pfet_w0p42_l20.spice other_cell tt
} -returnCodes error -result {modelcheck: no subcircuit other_cell in pfet_w0p42_l20.spice}
test modelcheck-2.6 {a cell with no VSS port can't run} -body {
    mc_run novss no_vss.spice no_vss tt
} -returnCodes error -result {modelcheck: cell no_vss has no port VSS (ports: VDD GND)}
test modelcheck-2.7 {a garbled netlist can't run} -body {
    mc_run open open.spice open tt
} -returnCodes error -match glob -result {modelcheck: *open.spice:3: a '+' line with nothing to continue}
test modelcheck-2.8 {a missing corrected body can't run} -body {
    modelcheck::run [file join $mc_cases pfet_w0p42_l20.spice] pfet_w0p42_l20 tt \
        -body [file join $mc_out no_body.spice] -dir [file join $mc_out nobody]
} -returnCodes error -match glob -result {modelcheck: no corrected body at *no_body.spice (make models writes it)}
test modelcheck-2.9 {an unknown corner can't run} -body {
    mc_run corner pfet_w0p42_l20.spice pfet_w0p42_l20 nokit
} -returnCodes error -match glob -result {modelcheck: unknown corner 'nokit'*}
test modelcheck-2.10 {with no ngspice on PATH the command can't run: exit 2} -setup {
    set saved $::env(PATH)
    file mkdir [file join $mc_out empty_path]
    set ::env(PATH) [file join $mc_out empty_path]
} -body {
    set status [catch {exec [info nameofexecutable] $mc_script -body $mc_body \
        [file join $mc_cases pfet_w0p42_l20.spice] pfet_w0p42_l20 tt [file join $mc_out nopath]} out o]
    list $status [lindex [dict get $o -errorcode] end] [string match "*ngspice is not on PATH*" $out]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 2 1}

# ---- small cells, run --------------------------------------------------------

test modelcheck-3.1 {pfet_01v8 W 0.42 L 20 at ss fails on Pclm, naming the device} -body {
    lassign [mc_run pfet_ss pfet_w0p42_l20.spice pfet_w0p42_l20 ss] status faults
    list $status [lindex $faults 0]
} -match glob -result {fail {fatal parameter: Pclm = -* is not positive (device xdut.xm1, bin pshort_model.41)}}
test modelcheck-3.2 {the same pfet at tt passes} -body {
    mc_run pfet_tt pfet_w0p42_l20.spice pfet_w0p42_l20 tt
} -result {pass {}}
test modelcheck-3.3 {nfet_01v8 W 0.42 L 20 above threshold at ss fails: the check stops on its Pclm before any NaN} -body {
    lassign [mc_run nfet_ss nfet_w0p42_l20.spice nfet_w0p42_l20 ss] status faults
    list $status [lindex $faults 0]
} -match glob -result {fail {fatal parameter: Pclm = -* is not positive (device xdut.xm1, bin nshort_model.41)}}
test modelcheck-3.4 {the same nfet at tt passes} -body {
    mc_run nfet_tt nfet_w0p42_l20.spice nfet_w0p42_l20 tt
} -result {pass {}}
test modelcheck-3.5 {a NaN operating point fails, naming the node} -body {
    lassign [mc_run nan nan_atanh.spice nan_atanh tt] status faults
    list $status [llength [lsearch -all -glob $faults {NaN: log line *: xdut.n *nan*}]]
} -result {fail 1}
test modelcheck-3.6 {a cell calling an undefined subcircuit fails} -body {
    lassign [mc_run undefined undefined.spice undefined tt] status faults
    list $status [llength [lsearch -all -glob $faults {ngspice error: *unknown subckt*missing_cell*}]]
} -result {fail 1}
test modelcheck-3.7 {command: 1 on a fault, 0 on a pass, 2 on a missing netlist or no arguments} -body {
    set pfet [file join $mc_cases pfet_w0p42_l20.spice]
    list [mc_exit -body $mc_body $pfet pfet_w0p42_l20 ss [file join $mc_out cmd_ss]] \
        [mc_exit -body $mc_body $pfet pfet_w0p42_l20 tt [file join $mc_out cmd_tt]] \
        [mc_exit -body $mc_body [file join $mc_cases no_such_file.spice] x tt [file join $mc_out cmd_missing]] \
        [mc_exit]
} -result {1 0 2 2}

# ---- the bandgap schematics ------------------------------------------------
#
# One .op of kc_bandgap (with kc_bandgap_open's file) and of
# kc_bandgap_open (its loop tied outside) at each corner, 27 C.

set mc_n 0
foreach mc_corner {tt ss ff sf fs} {
    incr mc_n
    test modelcheck-4.$mc_n "kc_bandgap at $mc_corner, 27 C: every model bin holds" -body {
        mc_run kc_bandgap_$mc_corner $mc_closed kc_bandgap $mc_corner -include [list $mc_open]
    } -result {pass {}}
    incr mc_n
    test modelcheck-4.$mc_n "kc_bandgap_open at $mc_corner, 27 C, loop tied outside: every model bin holds" -body {
        mc_run kc_bandgap_open_$mc_corner $mc_open kc_bandgap_open $mc_corner
    } -result {pass {}}
}
