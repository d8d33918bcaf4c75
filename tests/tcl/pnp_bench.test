# Tests of benches/pnp.sp, run in ngspice as signoff runs it: the deck
# with the cell (here a stand-in from tests/cases/) and the models ahead of
# it, at 27 C. Each run has its own folder and one thread.
package require tcltest
namespace import -force tcltest::*
set cases [file join $kt_root tests cases]

# Run the bench on a cell netlist; returns the ngspice output.
proc pnp_run {name cell {lib ""}} {
    global kt_root kt_out
    set dir [file join $kt_out ngspice $name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* pnp bench test: $name"
    if {$lib ne ""} { puts $f ".lib $lib tt" }
    puts $f ".temp 27"
    puts $f ".include [file join $kt_root $cell]"
    puts $f ".include [file join $kt_root benches pnp.sp]"
    close $f
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b run.sp 2>@1} out]
    cd $old
    return $out
}
# The figure as printed, or "" where none is printed as a number.
proc pnp_figure {out} {
    if {[regexp -line {^dveb_mv\s*=\s*([-+0-9.eE]+)\s*$} $out -> v]} {
        return $v
    }
    return ""
}
# kT/q ln 8 at 27 C, by hand: k/q = 8.617333e-5 V/K, T = 300.15 K.
set hand_mv [expr {8.617333e-5 * 300.15 * log(8) * 1000}]

test pnp-1.1 {hand value: kT/q ln 8 at 27 C is 53.78 mV} {
    format %.2f $hand_mv
} 53.78
test pnp-1.2 {ideal stand-in gives kT/q ln 8 within 0.1 mV} -body {
    set v [pnp_figure [pnp_run ideal tests/cases/pnp_ideal.spice]]
    expr {abs($v - $hand_mv) < 0.1}
} -result 1
test pnp-1.3 {swapped emitters give -kT/q ln 8: the bench reads Q1 minus Q2} -body {
    set v [pnp_figure [pnp_run swapped tests/cases/pnp_ideal_swapped.spice]]
    expr {abs($v + $hand_mv) < 0.1}
} -result 1
test pnp-2.1 {E1 takes no current: the measure fails and no figure is printed} -body {
    set out [pnp_run e1_open tests/cases/pnp_e1_open.spice]
    list [pnp_figure $out] [regexp {veb1 find .* failed} $out]
} -result {{} 1}
test pnp-2.2 {E2 takes no current: the measure fails and no figure is printed} -body {
    set out [pnp_run e2_open tests/cases/pnp_e2_open.spice]
    list [pnp_figure $out] [regexp {veb2 find .* failed} $out]
} -result {{} 1}
test pnp-3.1 {the schematic with the kit's tt models lies within 1.5 mV of kT/q ln 8} -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { error "no kit model library at $lib" }
    set v [pnp_figure [pnp_run kit_tt cells/kc_pnp_cc3x3.spice $lib]]
    expr {abs($v - $hand_mv) < 1.5}
} -result 1
