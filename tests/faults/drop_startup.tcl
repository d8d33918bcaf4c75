# ============================================================================
#  drop_startup.tcl -- deliberate test bug: kc_bandgap without start-up
# ============================================================================
#
# Deliberate test bug, never applied to the project's own files: a copy
# of the kc_bandgap_open netlist with the start-up stage removed, its
# instances XMS1* to XMS5* with their continuation lines. With no
# start-up the upward VDD sweep of the vdd bench stays at zero current,
# and the bench must void. tests/tcl/bandgap_bench.test writes the copy
# under the tests' output folder.
#
#   tclsh tests/faults/drop_startup.tcl IN OUT
#
# Each of the five groups must be found, else nothing is written.

package require Tcl 8.6

proc drop_startup {in out} {
    if {![file readable $in]} { error "drop_startup: no readable netlist at $in" }
    set f [open $in r]
    set lines [split [read $f] \n]
    close $f

    set kept {}
    set dropped {}
    set dropping 0
    foreach l $lines {
        if {[string index [string trimleft $l] 0] eq "+"} {
            if {!$dropping} { lappend kept $l }
            continue
        }
        set name [lindex [regexp -inline {^\S*} $l] 0]
        set dropping [regexp -nocase {^XMS[1-5]} $name]
        if {$dropping} { lappend dropped $name } else { lappend kept $l }
    }
    foreach group {XMS1 XMS2 XMS3 XMS4 XMS5} {
        if {![llength [lsearch -all -nocase -glob $dropped $group*]]} {
            error "drop_startup: $in has no instance $group*"
        }
    }

    set f [open $out w]
    puts -nonewline $f [join $kept \n]
    close $f
    return $dropped
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tests/faults/drop_startup.tcl IN OUT"
        exit 1
    }
    if {[catch {drop_startup {*}$argv} dropped]} {
        puts stderr $dropped
        exit 1
    }
    puts "drop_startup: removed [llength $dropped] instances: [join $dropped { }]"
    exit 0
}
