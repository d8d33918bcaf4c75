# ============================================================================
#  res_bench.test -- benches/res.sp on stand-ins of kc_res_pair
# ============================================================================
#
# The deck runs in ngspice as signoff runs it: the cell (here a stand-in
# from tests/cases/benches/) ahead of it, at 27 C, one thread, a folder
# for each run. The row res_ratio allows 0.1 %.
package require tcltest
namespace import -force tcltest::*

# Run the bench on a cell netlist; returns the ngspice output
proc rb_run {name cell {lib ""}} {
    global kt_root kt_out
    set dir [file join $kt_out ngspice res_$name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* res bench test: $name"
    if {$lib ne ""} { puts $f ".lib $lib tt" }
    puts $f ".temp 27"
    puts $f ".include [file join $kt_root $cell]"
    puts $f ".include [file join $kt_root benches res.sp]"
    close $f
    set old [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} out
    cd $old
    return $out
}

# A figure as printed, or "" where none is printed as a number
proc rb_figure {out name} {
    if {[regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $out -> v]} {
        return $v
    }
    return ""
}

proc rb_case {name} {
    set out [rb_run $name tests/cases/benches/res_pair_$name.spice]
    list [rb_figure $out ratio_err_pct] [rb_figure $out ratio_dev_pct]
}

# Two figures within 1e-4 % of the hand values
proc rb_near {got want} {
    foreach g $got w $want {
        if {$g eq "" || abs($g - $w) > 1e-4} { return [list $got against $want] }
    }
    return ok
}

test res-1.1 {ideal 1 : 2 strings read 0 %} -body {
    rb_near [rb_case ideal] {0 0}
} -result ok
test res-1.2 {strings swapped in sense read +300 %} -body {
    rb_near [rb_case swapped] {300 300}
} -result ok
test res-2.1 {A 0.11 % high reads 0.11 %, just past the row} -body {
    rb_near [rb_case high] {0.11 0.11}
} -result ok
test res-2.2 {A 0.09 % high reads 0.09 %, just inside the row} -body {
    rb_near [rb_case inside] {0.09 0.09}
} -result ok
test res-2.3 {B 0.11 % high reads 0.10988 % with a minus sign: the error is a magnitude} -body {
    rb_near [rb_case low] [list [expr {100 / 1.0011 * 0.0011}] [expr {-100 / 1.0011 * 0.0011}]]
} -result ok
test res-3.1 {an open string reads 100 % or more, far past the row} -body {
    lassign [rb_case open] err dev
    list [expr {$err ne "" && $err >= 100 - 1e-6}] [expr {$dev ne "" && abs($dev) >= 100 - 1e-6}]
} -result {1 1}
test res-3.2 {a netlist without kc_res_pair prints no figure} -body {
    set out [rb_run no_cell tests/cases/benches/unknown_subckt.spice]
    list [rb_figure $out ratio_err_pct] [rb_figure $out ratio_dev_pct]
} -result {{} {}}
test res-3.3 {the schematic with the kit's tt models reads under 0.001 %} -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { error "no kit model library at $lib" }
    set v [rb_figure [rb_run kit_tt cells/kc_res_pair.spice $lib] ratio_err_pct]
    expr {$v ne "" && $v < 0.001}
} -result 1
