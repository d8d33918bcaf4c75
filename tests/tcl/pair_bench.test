# ============================================================================
#  pair_bench.test -- benches/pair.sp on stand-ins of kc_nmos_diffpair
# ============================================================================
#
# The deck runs in ngspice as signoff runs it: the cell (here a stand-in
# from tests/cases/benches/) ahead of it, at 27 C and VDD 1.8 V, one
# thread, a folder for each run. The bench sweeps the gate difference
# over 20 mV each way, so an offset past 20 mV prints no figure.
package require tcltest
namespace import -force tcltest::*

# Run the bench on a cell netlist; returns the ngspice output
proc pb_run {name cell {lib ""}} {
    global kt_root kt_out
    set dir [file join $kt_out ngspice pair_$name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* pair bench test: $name"
    if {$lib ne ""} { puts $f ".lib $lib tt" }
    puts $f ".temp 27"
    puts $f ".param vdd=1.8"
    puts $f ".include [file join $kt_root $cell]"
    puts $f ".include [file join $kt_root benches pair.sp]"
    close $f
    set old [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} out
    cd $old
    return $out
}

# The offset as printed, or "" where none is printed as a number
proc pb_offset {out} {
    if {[regexp -line {^offset_mv\s*=\s*([-+0-9.eE]+)\s*$} $out -> v]} {
        return $v
    }
    return ""
}

proc pb_case {name} {
    pb_offset [pb_run $name tests/cases/benches/pair_$name.spice]
}

# The offset within 0.001 mV of the hand value
proc pb_near {got want} {
    if {$got eq "" || abs($got - $want) > 1e-3} { return [list $got against $want] }
    return ok
}

test pair-1.1 {two alike devices read 0 mV} -body {
    pb_near [pb_case ideal] 0
} -result ok
test pair-1.2 {A2's threshold 2.02 mV high reads +2.02 mV} -body {
    pb_near [pb_case a2_high] 2.02
} -result ok
test pair-1.3 {A1's threshold 2.02 mV high reads -2.02 mV, the sign follows the device} -body {
    pb_near [pb_case a1_high] -2.02
} -result ok
test pair-2.1 {an offset of 19.9 mV, just inside the sweep, reads 19.9 mV} -body {
    pb_near [pb_case inside] 19.9
} -result ok
test pair-2.2 {an offset of 20.1 mV, just past the sweep, prints no figure} -body {
    pb_case past
} -result {}
test pair-2.3 {0.009 uA of the tail missed by the drains, just inside 0.01 uA, reads 0 mV} -body {
    pb_near [pb_case leak_inside] 0
} -result ok
test pair-2.4 {0.011 uA of the tail missed by the drains, just past 0.01 uA, prints no figure} -body {
    pb_case leak_past
} -result {}
test pair-2.5 {the same leak over the sweep's first 5 mV alone prints no figure} -body {
    pb_case leak_early
} -result {}
test pair-2.6 {the same leak over the sweep's last 5 mV alone prints no figure} -body {
    pb_case leak_late
} -result {}
test pair-3.1 {an open drain prints no figure} -body {
    pb_case open
} -result {}
test pair-3.2 {a sweep left at points of no solution, currents near 1e81 A, prints no figure} -body {
    pb_case runaway
} -result {}
test pair-3.3 {a netlist without kc_nmos_diffpair prints no figure} -body {
    pb_offset [pb_run no_cell tests/cases/benches/unknown_subckt.spice]
} -result {}
test pair-3.4 {the schematic with the kit's tt models reads under 0.001 mV} -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { error "no kit model library at $lib" }
    set v [pb_offset [pb_run kit_tt cells/kc_nmos_diffpair.spice $lib]]
    expr {$v ne "" && abs($v) < 0.001}
} -result 1
