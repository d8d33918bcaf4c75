# ============================================================================
#  bandgap_res_netlist.test -- kc_bandgap_res's schematic from the sizes
# ============================================================================
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root cells kc_bandgap_spice.tcl]

set br_sizes [file join $kt_root cells kc_bandgap.sizes.tcl]
set br_cell  [file join $kt_root cells kc_bandgap_res.spice]
set br_open  [file join $kt_root cells kc_bandgap_open.spice]

proc br_read {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# X instances of a netlist text: name -> {nodes model}
proc br_instances {text} {
    set out {}
    foreach l [split $text \n] {
        if {![regexp {^X} $l]} continue
        set w [lmap x [regexp -all -inline {\S+} $l] { if {[string first = $x] >= 0} continue; set x }]
        dict set out [lindex $w 0] [list [lrange $w 1 end-1] [lindex $w end]]
    }
    return $out
}

# Ends {a b} of resistor NAME's units in series; "broken" where they do
# not close, with the count of its units
proc br_string {inst name} {
    set n [llength [lsearch -all -regexp [dict keys $inst] "^X${name}_\[0-9\]+\$"]]
    set prev ""
    for {set k 1} {$k <= $n} {incr k} {
        lassign [lindex [dict get $inst X${name}_$k] 0] r0 r1 sub
        if {$sub ne "VSS" || ($k > 1 && $r0 ne $prev)} { return [list broken $n] }
        if {$k == 1} { set a $r0 }
        set prev $r1
    }
    return [list $a $prev $n]
}

set br_s [bgspice::read_sizes $br_sizes]

test bgres_netlist-1.1 {the committed cells/kc_bandgap_res.spice is the writer's output from the committed sizes} {
    expr {[lindex [bgspice::res_cell $br_s cells/kc_bandgap.sizes.tcl] 1] eq [br_read $br_cell]}
} 1
test bgres_netlist-1.2 {the schematic passes checks/units.tcl and checks/devices.tcl} {
    lmap check {units devices} {
        catch {exec [info nameofexecutable] [file join $kt_root checks $check.tcl] $br_cell 2>@1}
    }
} {0 0}
test bgres_netlist-1.3 {ports in order, and only resistor units of the sizes' width and length} {
    set t [br_read $br_cell]
    set model sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f [dict get $br_s res_w]]]
    set units [regexp -all -line "^X\\S+ +\\S+ +\\S+ +VSS +$model l=[bgspice::num [dict get $br_s res_l]]\$" $t]
    list [regexp -line {^\.subckt kc_bandgap_res N3 TAP3 N4 TAP4 E2 N5 VREF X CZ VSS$} $t] \
        [expr {$units == [regexp -all -line {^X} $t]}]
} {1 1}
test bgres_netlist-2.1 {each resistor is its count of units in series between the nets of kc_bandgap_open} {
    set cell [br_instances [br_read $br_cell]]
    set open [br_instances [br_read $br_open]]
    set bad {}
    foreach name $bgspice::res_names {
        set here [br_string $cell $name]
        set there [br_string $open $name]
        set want [concat [dict get $bgspice::res_nets $name] [dict get $br_s res $name]]
        if {$here ne $want || $there ne $want} { lappend bad $name $here $there }
    }
    list [llength [dict keys $cell]] $bad
} [list [tcl::mathop::+ {*}[dict values [dict get $br_s res]]] {}]
test bgres_netlist-2.2 {a re-size of R3b from 19 to 20 units reaches the schematic (design review X2)} {
    set s $br_s
    dict set s res R3b 20
    set cell [br_instances [lindex [bgspice::res_cell $s test] 1]]
    list [br_string $cell R3b] [br_string $cell R3a]
} {{VREF VSS 20} {N5 VREF 3}}
test bgres_netlist-2.3 {a resistor left out of the sizes fails} -body {
    set s $br_s
    dict unset s res Rz
    bgspice::res_cell $s test
} -returnCodes error -result {kc_bandgap_spice: res has no entry Rz}
