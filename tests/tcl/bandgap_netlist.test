# ============================================================================
#  bandgap_netlist.test -- the kc_bandgap schematics and their writer
# ============================================================================
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root cells kc_bandgap_spice.tcl]

set bg_writer [file join $kt_root cells kc_bandgap_spice.tcl]
set bg_sizes  [file join $kt_root cells kc_bandgap.sizes.tcl]
set bg_open   [file join $kt_root cells kc_bandgap_open.spice]
set bg_closed [file join $kt_root cells kc_bandgap.spice]
set bg_work   [file join $kt_out bandgap_netlist]

proc bg_read {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# Exit status of a command: 0, its status, or the reason it did not run
proc bg_exit {args} {
    if {![catch {exec {*}$args 2>@1} out o]} { return 0 }
    set code [dict get $o -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} { return "did not run: $out" }
    return [lindex $code end]
}

# X instances of a netlist: name -> {nodes model}
proc bg_instances {path} {
    set out {}
    foreach l [split [bg_read $path] \n] {
        if {![regexp {^X} $l]} continue
        set w [lmap x [regexp -all -inline {\S+} $l] { if {[string first = $x] >= 0} continue; set x }]
        dict set out [lindex $w 0] [list [lrange $w 1 end-1] [lindex $w end]]
    }
    return $out
}

# Terminals {d g s b} of unit k of a MOS entry, its stack followed from
# drain to source; "broken" where the chain does not close
proc bg_mos_unit {inst name k} {
    if {[dict exists $inst X${name}_$k]} { return [lindex [dict get $inst X${name}_$k] 0] }
    set j 1
    set chain {}
    while {[dict exists $inst X${name}_${k}_$j]} {
        lappend chain [lindex [dict get $inst X${name}_${k}_$j] 0]
        incr j
    }
    if {![llength $chain]} { return missing }
    lassign [lindex $chain 0] d g s b
    foreach link [lrange $chain 1 end] {
        lassign $link d2 g2 s2 b2
        if {$d2 ne $s || $g2 ne $g || $b2 ne $b} { return broken }
        set s $s2
    }
    return [list $d $g $s $b]
}

# Ends {a b} of a resistor string; "broken" where it does not close
proc bg_res_ends {inst name n} {
    set a ""
    set prev ""
    for {set k 1} {$k <= $n} {incr k} {
        if {![dict exists $inst X${name}_$k]} { return missing }
        lassign [lindex [dict get $inst X${name}_$k] 0] r0 r1 sub
        if {$sub ne "VSS" || ($k > 1 && $r0 ne $prev)} { return broken }
        if {$k == 1} { set a $r0 }
        set prev $r1
    }
    return [list $a $prev]
}

# Instances whose name starts X<name>_
proc bg_count {inst name} {
    llength [lsearch -all -regexp [dict keys $inst] "^X${name}_\[0-9\]"]
}

# A copy of the sizes file with a deliberate test bug applied
proc bg_bug {name what from to} {
    global bg_sizes bg_work
    set text [bg_read $bg_sizes]
    set n [regsub -line -- $from $text $to text]
    if {$n != 1} { error "test bug $name: pattern '$from' matched $n times" }
    file mkdir [file join $bg_work bugs]
    set path [file join $bg_work bugs $name.sizes.tcl]
    set f [open $path w]
    puts $f "# Deliberate test bug (tests/tcl/bandgap_netlist.test): $what"
    puts -nonewline $f $text
    close $f
    return $path
}

# Runs the writer on a sizes file into a folder holding one old file;
# returns {exit status, files left in the folder, old file intact}
proc bg_write_fails {sizes name} {
    global bg_writer bg_work
    set dir [file join $bg_work out_$name]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir kc_bandgap.spice] w]
    puts -nonewline $f "old"
    close $f
    set rc [bg_exit tclsh $bg_writer -sizes $sizes -out $dir]
    set left [lsort [lmap p [glob -nocomplain -directory $dir *] { file tail $p }]]
    list $rc $left [expr {[bg_read [file join $dir kc_bandgap.spice]] eq "old"}]
}

set bg_s [bgspice::read_sizes $bg_sizes]
set bg_i [bg_instances $bg_open]

# ---- the committed netlists ---------------------------------------------------

test bg_netlist-1.1 {the committed netlists equal the writer's output from the committed sizes} -body {
    set dir [file join $bg_work regenerated]
    file delete -force $dir
    set rc [bg_exit tclsh $bg_writer -out $dir]
    list $rc \
        [expr {[bg_read [file join $dir kc_bandgap_open.spice]] eq [bg_read $bg_open]}] \
        [expr {[bg_read [file join $dir kc_bandgap.spice]] eq [bg_read $bg_closed]}]
} -result {0 1 1}
test bg_netlist-1.2 {both netlists pass checks/units.tcl} {
    bg_exit tclsh [file join $kt_root checks units.tcl] $bg_open $bg_closed
} 0
test bg_netlist-1.3 {both netlists pass checks/devices.tcl} {
    bg_exit tclsh [file join $kt_root checks devices.tcl] $bg_open $bg_closed
} 0
test bg_netlist-1.4 {no instance or subcircuit line carries nf=, m= or mult=} {
    regexp -all -nocase -line {^[X.].*\s(nf|m|mult)\s*=} "[bg_read $bg_open][bg_read $bg_closed]"
} 0
test bg_netlist-1.5 {both files open with the writer's line} {
    lmap p [list $bg_open $bg_closed] { lindex [split [bg_read $p] \n] 0 }
} [lrepeat 2 "* Generated by cells/kc_bandgap_spice.tcl from cells/kc_bandgap.sizes.tcl; do not edit."]
test bg_netlist-1.6 {kc_bandgap is kc_bandgap_open with OTA_OUT on GATE_BUS, as X1} {
    set t [bg_read $bg_closed]
    list [regexp -line {^\.subckt kc_bandgap VDD VSS VREF$} $t] \
        [regexp -all -line {^X} $t] \
        [regexp -line {^X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open$} $t]
} {1 1 1}
test bg_netlist-1.7 {kc_bandgap_open's ports in order} {
    regexp -line {^\.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS$} [bg_read $bg_open]
} 1

# ---- topology -----------------------------------------------------------------

# Every unit of every MOS entry between the nets of the schematic
set bg_mos_nets {
    M1  {N3 GATE_BUS VDD VDD}       M2  {N4 GATE_BUS VDD VDD}
    M3  {N5 GATE_BUS VDD VDD}
    A1  {XD TAP3 TAIL VSS}          A2  {X TAP4 TAIL VSS}
    A3  {XD XD VDD VDD}             A4  {X XD VDD VDD}
    A5  {TAIL BIAS VSS VSS}
    A6  {OTA_OUT X VDD VDD}         A7  {OTA_OUT BIAS2 VSS VSS}
    MB  {BIAS GATE_BUS VDD VDD}     A8  {BIAS BIAS VSS VSS}
    MF  {BIAS VDD BIAS2 VSS}        CF  {VSS BIAS2 VSS VSS}
    MS1 {SU VSS VDD VDD}            MS2 {SU N3 VSS VSS}
    MS3 {GATE_BUS SU VSS VSS}
}
set bg_res_nets {
    R1 {N4 E2}  Ra {N3 TAP3}  Rb {TAP3 VSS}  Rc {N4 TAP4}  Rd {TAP4 VSS}
    R3a {N5 VREF}  R3b {VREF VSS}  Rz {X CZ}
}

test bg_netlist-2.1 {every MOS unit between its nets, as many devices as units x stack} {
    set bad {}
    dict for {name want} $bg_mos_nets {
        lassign [dict get $bg_s mos $name] type w l units stack
        if {[bg_count $bg_i $name] != $units * $stack} { lappend bad $name count }
        for {set k 1} {$k <= $units} {incr k} {
            set got [bg_mos_unit $bg_i $name $k]
            if {$got ne $want} { lappend bad $name $k $got }
        }
    }
    set bad
} {}
test bg_netlist-2.2 {every MOS device of the model its type names, W and L from the sizes} {
    set bad {}
    foreach l [split [bg_read $bg_open] \n] {
        if {![regexp {^X([A-Za-z0-9]+)_\d+(?:_\d+)?\s.*\s(sky130_fd_pr__[np]fet_01v8)\s+W=(\S+)\s+L=(\S+)$} $l -> name model w l]} continue
        lassign [dict get $bg_s mos $name] type sw sl
        if {$model ne "sky130_fd_pr__${type}_01v8" || $w != $sw || $l != $sl} { lappend bad $name }
    }
    lsort -unique $bad
} {}
test bg_netlist-2.3 {every resistor a string of its units between its nets, l from the sizes} {
    set bad {}
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $bg_s res_w]]]
    dict for {name want} $bg_res_nets {
        set n [dict get $bg_s res $name]
        if {[bg_count $bg_i $name] != $n} { lappend bad $name count }
        set got [bg_res_ends $bg_i $name $n]
        if {$got ne $want} { lappend bad $name $got }
    }
    foreach l [split [bg_read $bg_open] \n] {
        if {[regexp {^XR.*res_xhigh_po} $l] && ![regexp "\\s$model\\s+l=(\\S+)$" $l -> rl]} { lappend bad $l }
        if {[info exists rl] && $rl != [dict get $bg_s res_l]} { lappend bad $l }
        unset -nocomplain rl
    }
    set bad
} {}
test bg_netlist-2.4 {Q1 one unit at N3, Q2 N units at E2, bases and collectors at VSS} {
    set pnp {}
    dict for {k v} $bg_i {
        if {[lindex $v 1] eq "sky130_fd_pr__pnp_05v5_W3p40L3p40"} { lappend pnp [lindex $v 0] }
    }
    list [llength $pnp] [llength [lsearch -all -exact $pnp {VSS VSS N3}]] \
        [llength [lsearch -all -exact $pnp {VSS VSS E2}]]
} [list [expr {[dict get $bg_s N] + 1}] 1 [dict get $bg_s N]]
test bg_netlist-2.5 {Cc's units in parallel, top plate at CZ, bottom at OTA_OUT} {
    lassign [dict get $bg_s mim Cc] w l units
    set got {}
    for {set k 1} {$k <= $units} {incr k} { lappend got [dict get $bg_i XCc_$k] }
    list [bg_count $bg_i Cc] [lsort -unique $got]
} [list [lindex [dict get $bg_s mim Cc] 2] {{{CZ OTA_OUT} sky130_fd_pr__cap_mim_m3_1}}]
test bg_netlist-2.6 {every instance of the cell is one the tests above account for} {
    set n [expr {[dict get $bg_s N] + 1}]
    dict for {name e} [dict get $bg_s mos] { incr n [expr {[lindex $e 3] * [lindex $e 4]}] }
    dict for {name u} [dict get $bg_s res] { incr n $u }
    incr n [lindex [dict get $bg_s mim Cc] 2]
    expr {[dict size $bg_i] == $n}
} 1

# ---- the writer on bad input --------------------------------------------------

test bg_netlist-3.1 {a missing sizes file: exit 1, nothing written} {
    bg_write_fails [file join $bg_work no_such.sizes.tcl] missing
} {1 kc_bandgap.spice 1}
test bg_netlist-3.2 {a sizes file that is not Tcl: exit 1, nothing written} {
    bg_write_fails [bg_bug garbled "an unbalanced brace" {^    mim \{$} "    mim \{\{"] garbled
} {1 kc_bandgap.spice 1}
test bg_netlist-3.3 {a MOS entry with 0 units: exit 1, nothing written} {
    bg_write_fails [bg_bug units0 "M2 with no units" {^(\s+M2\s+\{\S+\s+\S+\s+\S+\s+)\d+} {\10}] units0
} {1 kc_bandgap.spice 1}
test bg_netlist-3.4 {a missing resistor entry: exit 1, nothing written} {
    bg_write_fails [bg_bug no_rz "Rz left out" {^\s+Rz\s+\d+$} ""] no_rz
} {1 kc_bandgap.spice 1}
test bg_netlist-3.5 {a resistor width that is not a kit width: exit 1} {
    bg_write_fails [bg_bug res_w "res_w 1.40" {^(\s+res_w\s+)\S+$} {\11.40}] res_w
} {1 kc_bandgap.spice 1}
test bg_netlist-3.6 {a device of the wrong type: exit 1} {
    bg_write_fails [bg_bug type "A6 an nfet" {^(\s+A6\s+\{)pfet} {\1nfet}] type
} {1 kc_bandgap.spice 1}
test bg_netlist-3.7 {a width 1 nm off the 5 nm grid: exit 1; on the grid it is written} {
    set off [bg_write_fails [bg_bug grid "M1 w 10.001 um, off the grid" {^(\s+M1\s+\{\S+\s+)\S+} {\110.001}] grid]
    set dir [file join $bg_work out_on_grid]
    file delete -force $dir
    set on [bg_exit tclsh $bg_writer -sizes [bg_bug on_grid "M1 w 10.005 um" {^(\s+M1\s+\{\S+\s+)\S+} {\110.005}] -out $dir]
    list $off $on
} {{1 kc_bandgap.spice 1} 0}
test bg_netlist-3.8 {an entry the schematic does not use: exit 1} {
    bg_write_fails [bg_bug extra "an extra device M4" {^(\s+M1\s+\{.*)$} "\\1\n        M4   {pfet 1 1 1 1}"] extra
} {1 kc_bandgap.spice 1}
test bg_netlist-3.9 {N that the array does not have: exit 1} {
    bg_write_fails [bg_bug n "N one more than the array holds" {^(\s+N\s+)(\d+)$} {\1999}] n
} {1 kc_bandgap.spice 1}
test bg_netlist-3.10 {an entry named twice: exit 1} {
    bg_write_fails [bg_bug twice "R1 named twice" {^(\s+R1\s+\d+)$} "\\1\n        R1   4"] twice
} {1 kc_bandgap.spice 1}
test bg_netlist-3.11 {a stack of 0: exit 1} {
    bg_write_fails [bg_bug stack0 "MS3 with a stack of 0" {^(\s+MS3\s+\{\S+\s+\S+\s+\S+\s+\S+\s+)\d+} {\10}] stack0
} {1 kc_bandgap.spice 1}
test bg_netlist-3.12 {a width just below the kit's 0.42 um: exit 1; at 0.42 it is written} {
    set below [bg_write_fails [bg_bug w041 "MF 0.415 um wide" {^(\s+MF\s+\{\S+\s+)\S+} {\10.415}] w041]
    set dir [file join $bg_work out_w042]
    file delete -force $dir
    set at [bg_exit tclsh $bg_writer -sizes [bg_bug w042 "MF 0.42 um wide" {^(\s+MF\s+\{\S+\s+)\S+} {\10.42}] -out $dir]
    list $below $at
} {{1 kc_bandgap.spice 1} 0}
test bg_netlist-3.13 {an unknown option: exit 1} {
    bg_exit tclsh $bg_writer -size $bg_sizes
} 1
