# ============================================================================
#  noise_bench.test -- tests of the noise and psrr benches of kc_bandgap
# ============================================================================
#
# benches/bandgap.tcl noise and psrr run as signoff runs a command bench,
# as in bandgap_bench.test, on cases of ideal elements and of one kit
# resistor unit (tests/cases/benches/noise_*.spice, psrr_*.spice and
# vref_divider.spice) against hand figures, on guards, raw files, noise
# plots and gains just past each limit. The runs on the kit's models
# (the resistor unit at 27 and 100 C, the project's cells at tt 27 C) are
# started when this file is read.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches bandgap.tcl]

set nb_cases  [file join $kt_root tests cases benches]
set nb_out    [file normalize [file join $kt_out noise]]
set nb_script [file join $kt_root benches bandgap.tcl]
file delete -force $nb_out
file mkdir $nb_out

# Boltzmann's constant, J/K
set nb_k 1.380649e-23

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

proc nb_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc nb_read {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Header of a run: ideal cases .temp and .param vdd alone; kit cases the
# models of kit.tcl's head at tt with the kit's own body and a seed
proc nb_header {dir kind temp} {
    global kt_root
    set text ""
    if {$kind eq "kit"} {
        set text [exec [info nameofexecutable] [file join $kt_root benches kit.tcl] head tt -body ""]
        append text "\n.option seed=1\n"
    }
    append text ".temp $temp\n.param vdd=1.8\n"
    return [nb_write [file join $dir header.sp] $text]
}

# Starts BENCH in $nb_out/NAME/run on netlist, header of kind ideal or kit
proc nb_start {name bench netlist {kind ideal} {temp 27}} {
    global nb_out nb_script nb_jobs kt_root
    set dir [file join $nb_out $name]
    file mkdir [file join $dir run]
    set vars [dict create \
        SIGNOFF_HEADER  [nb_header $dir $kind $temp] \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     [file join $dir run] \
        SIGNOFF_CORNER  tt \
        SIGNOFF_PROCESS tt \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_TEMP    $temp \
        SIGNOFF_SEED    ""]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $vars
    set old [pwd]
    cd $kt_root
    try {
        set chan [open |[list [info nameofexecutable] $nb_script $bench 2>@1] r]
    } finally {
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    set nb_jobs($name) [list chan $chan dir $dir]
}

# Waits for run NAME; returns {status output}
proc nb_result {name} {
    global nb_jobs
    set job $nb_jobs($name)
    if {[dict exists $job result]} { return [dict get $job result] }
    set chan [dict get $job chan]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    nb_write [file join [dict get $job dir] output.txt] $out
    dict set nb_jobs($name) result [list $status $out]
    return [list $status $out]
}

# Lines of the form 'name = number', as a dict
proc nb_figures {out} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    return $figures
}

# BENCH on case file CASE.spice in folder NAME; returns {status output}
proc nb_case {name bench case {kind ideal} {temp 27}} {
    global nb_cases
    nb_start $name $bench [file join $nb_cases $case.spice] $kind $temp
    return [nb_result $name]
}

# Status, figure count and whether the output matches pattern, of a void
proc nb_void {name bench case pattern} {
    lassign [nb_case $name $bench $case] status out
    list $status [dict size [nb_figures $out]] [regexp -line $pattern $out]
}

# The one figure of a run that passed, else an error with its output
proc nb_figure {name figure} {
    lassign [nb_result $name] status out
    set figures [nb_figures $out]
    if {$status != 0 || [dict keys $figures] ne [list $figure]} { error "run $name: status $status, output:\n$out" }
    return [dict get $figures $figure]
}

# Rows of a run's noise_devices.txt: {device units noise_uv power share flicker}
proc nb_table {name} {
    global nb_out
    nb_result $name
    set rows {}
    foreach l [split [nb_read [file join $nb_out $name run noise_devices.txt]] \n] {
        if {$l eq "" || [string index $l 0] eq "*" || [string match "device *" $l]} continue
        lappend rows [regexp -all -inline {\S+} $l]
    }
    return $rows
}

# Sum of a table's powers over the square of the run's vn_1k_uv
proc nb_whole {name} {
    set sum 0.0
    foreach r [nb_table $name] { set sum [expr {$sum + [lindex $r 3]}] }
    set vn [expr {[nb_figure $name vn_1k_uv] * 1e-6}]
    return [expr {$sum / ($vn * $vn)}]
}

# ----------------------------------------------------------------------------
#  Made-up noise plots and raw files
# ----------------------------------------------------------------------------

# Text of an ASCII raw file of one point from pairs {name value ...}
proc nb_raw_text {pairs {flags real} {points 1}} {
    set out [list "Title: * made-up noise plot" "Date: -" "Command: -" \
        "Plotname: Noise Spectral Density Curves" "Flags: $flags" \
        "No. Variables: [expr {[llength $pairs] / 2}]" "No. Points: $points" "Variables:"]
    set k 0
    foreach {name value} $pairs { lappend out "\t$k\t$name\tvoltage-density"; incr k }
    lappend out "Values:"
    set k 0
    foreach {name value} $pairs {
        if {$k} { lappend out "\t$value" } else { lappend out " 0\t$value" }
        incr k
    }
    return "[join $out \n]\n\n"
}

# A raw file under $nb_out/raw; edit is a string map on its text
proc nb_raw {name pairs {edit {}} args} {
    global nb_out
    file mkdir [file join $nb_out raw]
    set text [string map $edit [nb_raw_text $pairs {*}$args]]
    return [nb_write [file join $nb_out raw $name.raw] $text]
}

# Noise plot of two resistors at the top, values in V/rtHz, with the
# output noise total
proc nb_plot {r1 r2 total} {
    return [list frequency 1000.0 inoise_spectrum 0.0 \
        onoise_r1 $r1 onoise_r1_1overf 0.0 onoise_r1_thermal $r1 \
        onoise_r2 $r2 onoise_r2_1overf 0.0 onoise_r2_thermal $r2 \
        onoise_spectrum $total]
}

# Message of an error, or "no error"
proc nb_error {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

# ----------------------------------------------------------------------------
#  Kit runs, started first
# ----------------------------------------------------------------------------

file mkdir [file join $nb_out netlist_real]
set nb_real [nb_write [file join $nb_out netlist_real netlist.spice] \
    "[nb_read [file join $kt_root cells kc_bandgap.spice]]\n[nb_read [file join $kt_root cells kc_bandgap_open.spice]]\n"]
nb_start real_noise noise $nb_real kit
nb_start real_psrr psrr $nb_real kit
nb_start unit_27 noise [file join $nb_cases noise_res_unit.spice] kit 27
nb_start unit_100 noise [file join $nb_cases noise_res_unit.spice] kit 100

# ----------------------------------------------------------------------------
#  Interface
# ----------------------------------------------------------------------------

test noise_bench-1.1 {noise and psrr are benches of kc_bandgap} -body {
    list [lsearch -all -inline $bandgap::benches {[np][os]*}] [dict get $bandgap::bench_cells noise] \
        [dict get $bandgap::bench_cells psrr]
} -result {{noise psrr} kc_bandgap kc_bandgap}
test noise_bench-1.2 {noise: the deck loads the cell with 1 pF, runs .op, then .noise from VDD at 1 kHz alone} -body {
    lassign [nb_case divider_noise noise vref_divider] status out
    set dir [file join $nb_out divider_noise run]
    set deck [nb_read [file join $dir noise.sp]]
    list $status [regexp -line {^XDUT VDD 0 VREF kc_bandgap$} $deck] [regexp -line {^CL +VREF 0 1p$} $deck] \
        [regexp {\nop\n(?:[^\n]*\n)*set keepopinfo\nalter @vdd\[acmag\]=1\nnoise v\(vref\) vdd lin 1 1e3 1e3 1\n} $deck] \
        [regexp {\nwrite noise_spot\.raw\nsetplot op2\n} $deck] [lsort [glob -tails -directory $dir *]]
} -result {0 1 1 1 1 {kc_res_xhigh_po.spice noise.log noise.sp noise_devices.txt noise_op.txt noise_spot.raw noise_under.txt}}
test noise_bench-1.3 {psrr: the deck runs .op, then one .ac point at 1 kHz with AC 1 on VDD} -body {
    lassign [nb_case divider_psrr psrr vref_divider] status out
    set dir [file join $nb_out divider_psrr run]
    set deck [nb_read [file join $dir psrr.sp]]
    list $status [regexp -line {^CL +VREF 0 1p$} $deck] \
        [regexp {\nop\n(?:[^\n]*\n)*alter @vdd\[acmag\]=1\nac lin 1 1e3 1e3\nlet bg_gain = mag\(v\(vref\)\)\n} $deck] \
        [lsort [glob -tails -directory $dir *]]
} -result {0 1 1 {kc_res_xhigh_po.spice psrr.log psrr.sp psrr_ac.txt psrr_op.txt psrr_under.txt}}
test noise_bench-1.4 {both benches guard the .op and the operating point their own analysis solved} -body {
    lmap run {divider_noise divider_psrr} {
        lassign [nb_result $run] status out
        regexp -inline -line {^guards at 2 points, op to op under \.\S+:} $out
    }
} -result {{{guards at 2 points, op to op under .noise:}} {{guards at 2 points, op to op under .ac:}}}
test noise_bench-1.5 {under_op: the plot the log names must be the analysis's own operating point} -body {
    set dir [file join $nb_out under]
    file mkdir $dir
    set saved $bandgap::dir
    set bandgap::dir $dir
    try {
        nb_write [file join $dir noise.log] "bandgap guard plot: AC Operating Point\n"
        set a [nb_error { bandgap::under_op noise NOISE noise_under }]
        nb_write [file join $dir noise.log] "BANDGAP DECK DONE\n"
        set b [nb_error { bandgap::under_op noise NOISE noise_under }]
        file copy -force [file join $nb_out divider_noise run noise_under.txt] $dir
        nb_write [file join $dir noise.log] "bandgap guard plot: NOISE Operating Point\n"
        set c [dict get [bandgap::under_op noise NOISE noise_under] bg_vref]
    } finally {
        set bandgap::dir $saved
    }
    list $a $b $c
} -result {{noise: the plot read as the NOISE operating point is 'AC Operating Point'} {noise.log names no guard plot} 0.6}

# ----------------------------------------------------------------------------
#  noise: hand figures
# ----------------------------------------------------------------------------

# R of the resistor unit at a run's .op (57 uA through it), the hand
# figure sqrt(4kTR) in uV/rtHz, and the run's over the hand figure
proc nb_unit {name temp} {
    global nb_out nb_k
    nb_result $name
    set op [lindex [bandgap::read_table [file join $nb_out $name run noise_op.txt] [bandgap::op_columns] "" 1] 0]
    set r [expr {[lindex $op 1] / 57e-6}]
    set hand [expr {sqrt(4 * $nb_k * ($temp + 273.15) * $r) * 1e6}]
    return [list $r $hand [expr {[nb_figure $name vn_1k_uv] / $hand}]]
}

test noise_bench-2.1 {one kit res_xhigh_po unit at 27 C: R 10.50 kOhm at the .op, sqrt(4kTR) = 13.19 nV/rtHz, read within 5 %} -body {
    lassign [nb_unit unit_27 27] r hand ratio
    list [format %.2f [expr {$r / 1e3}]] [format %.2f [expr {$hand * 1e3}]] [expr {abs($ratio - 1) < 0.05}]
} -result {10.50 13.19 1}
test noise_bench-2.2 {the same unit at 100 C: R 8.76 kOhm, sqrt(4kTR) = 13.44 nV/rtHz, read within 5 %} -body {
    lassign [nb_unit unit_100 100] r hand ratio
    list [format %.2f [expr {$r / 1e3}]] [format %.2f [expr {$hand * 1e3}]] [expr {abs($ratio - 1) < 0.05}]
} -result {8.76 13.44 1}
test noise_bench-2.3 {the unit's body and both heads are one device, Ru, all of the noise; Re adds none} -body {
    lmap r [nb_table unit_27] { list [lindex $r 0] [lindex $r 1] [lindex $r 4] }
} -result {{Ru 1 100.000} {Re 1 0.000}}
test noise_bench-2.4 {ideal sources alone read 0 and do not void} -body {
    lassign [nb_case noiseless noise noise_noiseless] status out
    list $status [nb_figures $out] [regexp -line {^note: no generator reaches VREF at 1000 Hz$} $out]
} -result {0 {vn_1k_uv 0.000000} 1}
test noise_bench-2.5 {divider 1.2 MOhm over 600 kOhm: sqrt(4kT x 400 kOhm) = 81.427 nV/rtHz, Rbot 2/3 of it, Rtop 1/3} -body {
    set hand [expr {sqrt(4 * $nb_k * 300.15 * 400e3 / (1 + (1e3 * 2 * acos(-1) * 400e3 * 1e-12) ** 2)) * 1e6}]
    list [format %.6f $hand] [expr {abs([nb_figure divider_noise vn_1k_uv] / $hand - 1) < 1e-4}] \
        [lmap r [nb_table divider_noise] { list [lindex $r 0] [lindex $r 4] }]
} -result {0.081427 1 {{Rbot 66.667} {Rtop 33.333} {Re 0.000}}}
test noise_bench-2.6 {the two-resistor table adds up to the total's power} -body {
    format %.4f [nb_whole divider_noise]
} -result 1.0000
test noise_bench-2.7 {units: XRtop_1, XRtop_2 as Rtop and XRbot_1_1, XRbot_1_2 as Rbot; the larger share first, as its name sorts last} -body {
    lassign [nb_case units noise noise_units] status out
    list $status [lmap r [nb_table units] { list [lindex $r 0] [lindex $r 1] [lindex $r 4] }] \
        [format %.4f [nb_whole units]] [nb_figures $out]
} -result {0 {{Rtop 2 66.667} {Rbot 2 33.333} {Re 1 0.000}} 1.0000 {vn_1k_uv 0.081427}}
test noise_bench-2.8 {one 'name = number' line; the largest devices on a note line} -body {
    lassign [nb_result units] status out
    set lines [split [string trim $out] \n]
    list [llength [lsearch -all -regexp $lines {^\S+ = \S+$}]] \
        [llength [lsearch -all -regexp $lines {^note: largest at 1000 Hz, share of the output noise power: Rtop 0\.06649 uV/rtHz \(66\.7 %\), Rbot 0\.04701 uV/rtHz \(33\.3 %\); every device in noise_devices\.txt$}]]
} -result {1 1}

# ----------------------------------------------------------------------------
#  noise: voids
# ----------------------------------------------------------------------------

test noise_bench-3.1 {PTAT 19.9 mV voids, at the .op and under the .noise} -body {
    nb_void floor_noise noise guard_floor_out \
        {^guard failed: current floor: PTAT below 20 mV: 19\.900 mV at op, 19\.900 mV at op under \.noise$}
} -result {1 0 1}
test noise_bench-3.2 {an ngspice error (an unknown subcircuit) voids the run, named from its log} -body {
    nb_void unknown_noise noise unknown_subckt {^bandgap noise: void: noise: ngspice: .*Error: unknown subckt.*see noise\.log$}
} -result {1 0 1}
test noise_bench-3.3 {the table adds up within 1 %: 1.0099 and 0.9901 of the total's power pass, 1.0101 and 0.9899 void} -body {
    lmap ratio {1.0099 0.9901 1.0101 0.9899} {
        set values [nb_plot 3e-8 4e-8 [expr {5e-8 / sqrt($ratio)}]]
        catch {bandgap::noise_table $values xdut.x1 {}} msg
        string match "*the table is not whole" $msg
    }
} -result {0 0 1 1}
test noise_bench-3.4 {noise_table: the larger device first in both orders, its power the sum of squares} -body {
    lmap pair {{3e-8 4e-8} {4e-8 3e-8}} {
        lassign [bandgap::noise_table [nb_plot {*}$pair 5e-8] xdut.x1 {}] total rows
        lmap r $rows { list [lindex $r 0] [format %.3g [lindex $r 2]] }
    }
} -result {{{r2 1.6e-15} {r1 9e-16}} {{r1 1.6e-15} {r2 9e-16}}}
test noise_bench-3.5 {noise_table: a total of 0 with generators of 0 is whole; with any noise left it is not} -body {
    list [lindex [bandgap::noise_table [nb_plot 0.0 0.0 0.0] xdut.x1 {}] 0] \
        [string match "*not whole" [nb_error { bandgap::noise_table [nb_plot 1e-12 0.0 0.0] xdut.x1 {} }]]
} -result {0.0 1}
test noise_bench-3.6 {noise_generators: a vector of no device, a total without generators, a device its generators do not give fail} -body {
    set lone [dict merge [nb_plot 3e-8 4e-8 5e-8] {onoise_q9 1e-9}]
    set orphan [dict merge [nb_plot 3e-8 4e-8 5e-8] {onoise_r1_2 1e-9 onoise_r1_2_thermal 1e-9}]
    dict unset orphan onoise_r1_thermal
    dict unset orphan onoise_r1_1overf
    set short [dict replace [nb_plot 3e-8 4e-8 5e-8] onoise_r1_1overf 1e-8]
    list [nb_error { bandgap::noise_generators $lone }] [nb_error { bandgap::noise_generators $orphan }] \
        [nb_error { bandgap::noise_generators $short }]
} -result {{noise vector of 'q9' is neither a device's total nor one of its generators}\
    {noise vector of 'r1' has no generators}\
    {the generators of r1 give 1e-15 V^2/Hz, its total 9e-16 V^2/Hz}}
test noise_bench-3.7 {noise_generators: no onoise_spectrum, or a vector that is not an output noise, fails} -body {
    set none [nb_plot 3e-8 4e-8 5e-8]
    dict unset none onoise_spectrum
    list [nb_error { bandgap::noise_generators $none }] \
        [nb_error { bandgap::noise_generators [dict merge [nb_plot 3e-8 4e-8 5e-8] {inoise_r1 1e-3}] }]
} -result {{the noise plot has no vector onoise_spectrum} {noise vector 'inoise_r1' is not an output noise}}
test noise_bench-3.8 {a generator that extends two totals belongs to the longer: r1_2_thermal to r1_2} -body {
    set values [dict merge [nb_plot 3e-8 4e-8 5e-8] {onoise_r1_2 0.0 onoise_r1_2_thermal 0.0}]
    lsort [dict keys [dict get [lindex [bandgap::noise_generators $values] 1] r1_2]]
} -result thermal
test noise_bench-3.9 {schematic devices: units summed, elements kept, names spelt as in the netlist} -body {
    set spelling {xm2_1 XM2_1 xmf_1_1 XMF_1_1 xrb_28 XRb_28 xr3a_2 XR3a_2 rtop Rtop}
    lmap device {m.xdut.x1.xm2_1.msky130_fd_pr__pfet_01v8 m.xdut.x1.xmf_1_1.msky130_fd_pr__nfet_01v8
        r.xdut.x1.xrb_28.x0.rbody r.xdut.x1.xr3a_2.x0.rend1 r.xdut.x1.rtop r.xdut.rload r1
        q.xdut.x1.xq2_5.qsky130_fd_pr__pnp_05v5_w3p40l3p40} {
        bandgap::schematic_device $device xdut.x1 $spelling
    }
} -result {{M2 xm2_1} {MF xmf_1_1} {Rb xrb_28} {R3a xr3a_2} {Rtop rtop} {rload rload} {r1 r1} {q2 xq2_5}}
test noise_bench-3.10 {a device's generators give its total within 1 %: 1.0099 and 0.9901 of its power pass, 1.0101 and 0.9899 fail} -body {
    lmap ratio {1.0099 0.9901 1.0101 0.9899} {
        set values [dict replace [nb_plot 3e-8 4e-8 5e-8] onoise_r1_thermal [expr {3e-8 * sqrt($ratio)}]]
        string match "the generators of r1 give *" [nb_error { bandgap::noise_generators $values }]
    }
} -result {0 0 1 1}

# ----------------------------------------------------------------------------
#  Raw files
# ----------------------------------------------------------------------------

test noise_bench-4.1 {a whole raw file reads, as ngspice writes one} -body {
    set values [bandgap::read_raw [nb_raw good [nb_plot 3e-8 4e-8 5e-8]]]
    list [dict size $values] [dict get $values frequency] [dict get $values onoise_r2_thermal] \
        [dict size [bandgap::read_raw [file join $nb_out divider_noise run noise_spot.raw]]]
} -result {9 1000.0 4e-8 12}
test noise_bench-4.2 {a raw file cut short, with a value garbled or a variable missing fails} -body {
    set p [nb_plot 3e-8 4e-8 5e-8]
    set cut [nb_raw cut $p {"\t5e-8\n" ""}]
    set nan [nb_raw nan $p {"\t3e-8\n" "\tnan\n"}]
    set gone [nb_raw gone $p {"\t4\tonoise_r1_thermal\tvoltage-density\n" ""}]
    list [nb_error { bandgap::read_raw $cut }] [nb_error { bandgap::read_raw $nan }] [nb_error { bandgap::read_raw $gone }]
} -result {{cut.raw line 27: 0 values, need 1 (cut short or garbled)} {nan.raw line 21: 'nan' is not a number}\
    {gone.raw line 13: not variable 4 as 'INDEX NAME TYPE' (cut short or garbled)}}
test noise_bench-4.3 {a complex plot, two points, a count that is not one, a name twice, text after the values fail} -body {
    set p [nb_plot 3e-8 4e-8 5e-8]
    list [nb_error { bandgap::read_raw [nb_raw complex $p {} complex] }] \
        [nb_error { bandgap::read_raw [nb_raw points $p {} real 2] }] \
        [nb_error { bandgap::read_raw [nb_raw count $p {"No. Variables: 9" "No. Variables: nine"}] }] \
        [nb_error { bandgap::read_raw [nb_raw twice [list {*}$p onoise_r1 3e-8]] }] \
        [nb_error { bandgap::read_raw [nb_raw after $p {"\t5e-8\n" "\t5e-8\n\t1.0\n"}] }]
} -result {{complex.raw: Flags 'complex', need 'real'} {points.raw: No. Points '2', need '1'}\
    {count.raw: No. Variables 'nine' is not a count} {twice.raw: vector 'onoise_r1' is given twice}\
    {after.raw: text after the values of its one point: '1.0'}}
test noise_bench-4.4 {a raw file with no header, no values or none at all fails} -body {
    set p [nb_raw_text [nb_plot 3e-8 4e-8 5e-8]]
    list [nb_error { bandgap::read_raw [nb_write [file join $nb_out raw empty.raw] ""] }] \
        [nb_error { bandgap::read_raw [nb_write [file join $nb_out raw head.raw] [string range $p 0 [string first "Values:" $p]-1]] }] \
        [nb_error { bandgap::read_raw [file join $nb_out raw no_such.raw] }]
} -result {{empty.raw: no 'Variables:' line} {head.raw line 18: no 'Values:' line after the 9 variables}\
    {no table no_such.raw: the deck did not write it}}
test noise_bench-4.5 {at_spot: 1 kHz passes, 1.001 kHz and 999 Hz fail} -body {
    list [nb_error { bandgap::at_spot plot 1000.0 }] [nb_error { bandgap::at_spot plot 1001.0 }] \
        [nb_error { bandgap::at_spot plot 999.0 }]
} -result {{no error} {plot: 1001 Hz, need 1000 Hz} {plot: 999 Hz, need 1000 Hz}}

# ----------------------------------------------------------------------------
#  psrr
# ----------------------------------------------------------------------------

test noise_bench-5.1 {divider 1:3: 20 log10 3 = 9.542 dB} -body {
    nb_figures [lindex [nb_result divider_psrr] 1]
} -result {psrr_1k_db 9.542}
test noise_bench-5.2 {the divider's ends swapped (a gain of 2/3) reads 3.522 dB} -body {
    lassign [nb_case swapped_psrr psrr psrr_divider_swapped] status out
    list $status [nb_figures $out] [format %.3f [expr {20 * log10(1.5)}]]
} -result {0 {psrr_1k_db 3.522} 3.522}
test noise_bench-5.3 {a pole at 997.2 Hz: read at 1 kHz, 12.565 dB by hand, not 9.542 dB} -body {
    lassign [nb_case pole_psrr psrr psrr_divider_pole] status out
    set fp [expr {1 / (2 * acos(-1) * 400e3 * (398e-12 + 1e-12))}]
    set hand [expr {20 * log10(3) + 10 * log10(1 + (1e3 / $fp) ** 2)}]
    list $status [format %.3f $hand] [expr {abs([dict get [nb_figures $out] psrr_1k_db] - $hand) < 0.002}]
} -result {0 12.565 1}
test noise_bench-5.4 {VREF held by an ideal source reads the cap, 200 dB, with a note; no void, no inf or nan} -body {
    lassign [nb_case ideal_psrr psrr psrr_ideal_source] status out
    list $status [nb_figures $out] [regexp -line {^note: VREF's gain from VDD, 0, is at or below 1e-10: the rejection reads 200 dB$} $out] \
        [regexp -nocase {inf|nan} $out]
} -result {0 {psrr_1k_db 200.000} 1 0}
test noise_bench-5.5 {psrr_db: 1e-10 and 0 read the cap, 1.001e-10 does not; 1 is 0 dB, 2 is -6.021 dB} -body {
    lmap gain {1e-10 0 1.001e-10 1 2} {
        lassign [bandgap::psrr_db $gain] db capped
        list [format %.3f $db] $capped
    }
} -result {{200.000 1} {200.000 1} {199.991 0} {0.000 0} {-6.021 0}}
test noise_bench-5.6 {psrr_db: a negative, garbled or empty gain fails} -body {
    list [nb_error { bandgap::psrr_db -1e-3 }] [nb_error { bandgap::psrr_db nan }] [nb_error { bandgap::psrr_db "" }]
} -result {{VREF's gain from VDD '-1e-3' is not a magnitude} {VREF's gain from VDD 'nan' is not a magnitude}\
    {VREF's gain from VDD '' is not a magnitude}}
test noise_bench-5.7 {VREF 0.801 V voids, at the .op and under the .ac} -body {
    nb_void window_psrr psrr guard_window_high_out \
        {^guard failed: window: VREF outside 0\.4 to 0\.8 V: 0\.80100 V at op, 0\.80100 V at op under \.ac$}
} -result {1 0 1}
test noise_bench-5.8 {a deck that stops before its analysis voids the run} -body {
    nb_void early_psrr psrr early_quit {^bandgap psrr: void: psrr: ngspice did not finish the control script}
} -result {1 0 1}

# ----------------------------------------------------------------------------
#  The project's cells at tt 27 C, kit models
# ----------------------------------------------------------------------------

test noise_bench-6.1 {kc_bandgap: noise 0.3 to 3 uV/rtHz, its table whole, five devices on the note} -body {
    set vn [nb_figure real_noise vn_1k_uv]
    lassign [nb_result real_noise] status out
    set note [lindex [regexp -inline -line {^note: largest at 1000 Hz.*$} $out] 0]
    list [expr {$vn > 0.3 && $vn < 3}] [expr {abs([nb_whole real_noise] - 1) < 0.01}] \
        [regexp -all {uV/rtHz \([0-9.]+ %\)} $note]
} -result {1 1 5}
test noise_bench-6.2 {kc_bandgap: the table sums units of one device (M2 4, Rb 28, Q2 8)} -body {
    set out {}
    foreach r [nb_table real_noise] {
        if {[lindex $r 0] in {M2 Rb Q2}} { lappend out [lrange $r 0 1] }
    }
    lsort -index 0 $out
} -result {{M2 4} {Q2 8} {Rb 28}}
test noise_bench-6.3 {kc_bandgap: psrr 20 to 120 dB} -body {
    set db [nb_figure real_psrr psrr_1k_db]
    expr {$db > 20 && $db < 120}
} -result 1

# Every run ended, its output kept in its folder
foreach nb_name [array names nb_jobs] { nb_result $nb_name }
