# ============================================================================
#  mirror_bench.test -- benches/mirror.sp on stand-ins of kc_pmos_mirror
# ============================================================================
#
# The deck runs in ngspice as signoff runs it: the cell (here a stand-in
# from tests/cases/benches/) ahead of it, at 27 C and VDD 1.8 V, one
# thread, a folder for each run. The row mirror_ratio allows 0.5 %.
package require tcltest
namespace import -force tcltest::*

# Run the bench on a cell netlist; returns the ngspice output
proc mb_run {name cell {lib ""}} {
    global kt_root kt_out
    set dir [file join $kt_out ngspice mirror_$name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* mirror bench test: $name"
    if {$lib ne ""} { puts $f ".lib $lib tt" }
    puts $f ".temp 27"
    puts $f ".param vdd=1.8"
    puts $f ".include [file join $kt_root $cell]"
    puts $f ".include [file join $kt_root benches mirror.sp]"
    close $f
    set old [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} out
    cd $old
    return $out
}

# A figure as printed, or "" where none is printed as a number
proc mb_figure {out name} {
    if {[regexp -line "^$name\\s*=\\s*(\[-+0-9.eE\]+)\\s*\$" $out -> v]} {
        return $v
    }
    return ""
}

proc mb_case {name} {
    set out [mb_run $name tests/cases/benches/mirror_$name.spice]
    lmap n {ratio_err_pct m2_dev_pct m3_dev_pct} {mb_figure $out $n}
}

# Figures within 1e-4 % of the hand values
proc mb_near {got want} {
    foreach g $got w $want {
        if {$g eq "" || abs($g - $w) > 1e-4} { return [list $got against $want] }
    }
    return ok
}

test mirror-1.1 {ideal copies 1 : 1 and 3 : 4 read 0 %} -body {
    mb_near [mb_case ideal] {0 0 0}
} -result ok
test mirror-1.2 {M2 and M3 exchanged read 33.33 %, the larger error} -body {
    mb_near [mb_case swapped] [list [expr {100 / 3.0}] -25 [expr {100 / 3.0}]]
} -result ok
test mirror-2.1 {M2 0.51 % high reads 0.51 %, just past the row} -body {
    mb_near [mb_case high] {0.51 0.51 0}
} -result ok
test mirror-2.2 {M3 0.49 % low reads 0.49 %, just inside the row: the error is a magnitude} -body {
    mb_near [mb_case inside] {0.49 0 -0.49}
} -result ok
test mirror-3.1 {an open output reads near 100 %, far past the row} -body {
    lassign [mb_case open] err m2 m3
    list [expr {$err ne "" && $err > 99}] [expr {$m2 ne "" && $m2 < -99}]
} -result {1 1}
test mirror-3.2 {a netlist without kc_pmos_mirror prints no figure} -body {
    set out [mb_run no_cell tests/cases/benches/unknown_subckt.spice]
    lmap n {ratio_err_pct m2_dev_pct m3_dev_pct} {mb_figure $out $n}
} -result {{} {} {}}
test mirror-3.3 {the schematic with the kit's tt models reads under 0.001 %} -body {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} { error "no kit model library at $lib" }
    set v [mb_figure [mb_run kit_tt cells/kc_pmos_mirror.spice $lib] ratio_err_pct]
    expr {$v ne "" && $v < 0.001}
} -result 1
