# ============================================================================
#  devices.tcl -- schematics use only the kit's allowed devices
# ============================================================================
#
#   tclsh checks/devices.tcl FILE ...   prints each offending line and
#                                       exits 1 if there is one; a file
#                                       that can't be read or parsed
#                                       exits 2.
#
# A signed-off block holds no ideal element. Every element of a schematic
# is an X instance that calls either a subcircuit defined in the files
# given or one of the kit devices below; sources (V, I), controlled
# sources (E, F, G, H), behavioural sources (B) and primitive or
# bare-model elements (R, C, L, M, Q, D and every other letter) are
# offences. So are a .include or .lib, whose text the check does not
# read, and a subcircuit defined twice or under a kit device's name.
#
# A schematic is SPICE as checks/units.tcl reads it: '*' comments, '+'
# continuation lines, one or more .subckt ... .ends blocks. A file with no
# .subckt, a .subckt left open or nested, an .ends with no .subckt or
# naming another, a '+' line with nothing to continue or an X line with
# no subcircuit is garbled and fails: it is never read as clean.

source [file join [file dirname [file normalize [info script]]] units.tcl]

namespace eval devices {
    # Kit devices a block may call (names compared in lower case)
    variable allowed {
        sky130_fd_pr__nfet_01v8
        sky130_fd_pr__pfet_01v8
        sky130_fd_pr__pnp_05v5_w3p40l3p40
        sky130_fd_pr__res_xhigh_po_0p35
        sky130_fd_pr__res_xhigh_po_0p69
        sky130_fd_pr__res_xhigh_po_1p41
        sky130_fd_pr__res_xhigh_po_2p85
        sky130_fd_pr__res_xhigh_po_5p73
        sky130_fd_pr__cap_mim_m3_1
    }

    # Element letters and what they are
    variable kinds {
        v "an independent source"        i "an independent source"
        e "a controlled source"          f "a controlled source"
        g "a controlled source"          h "a controlled source"
        b "a behavioural source"
        r "a primitive resistor"         c "a primitive capacitor"
        l "a primitive inductor"         m "a bare-model MOSFET"
        q "a bare-model bipolar"         d "a bare-model diode"
    }
}

# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

# Logical lines of a SPICE file: {number text} with continuations joined
# (the reader of checks/units.tcl).
proc devices::lines {path} {
    if {[file isdirectory $path]} { error "devices: can't read '$path'" }
    if {[catch {units::lines $path} out]} {
        regsub {^units: } $out "devices: " out
        error $out
    }
    return $out
}

# Words of a line with its parameters (NAME=VALUE, braces and quotes
# included) taken out: {name node ... subckt}.
proc devices::words {t} {
    set t [string map {" = " = "= " = " =" =} $t]
    regsub -all {\{[^\}]*\}} $t "{}" t
    regsub -all {'[^']*'} $t "''" t
    set out {}
    foreach w [regexp -all -inline {\S+} $t] {
        if {[string first = $w] < 0} { lappend out $w }
    }
    return $out
}

# One file's statements: {defined {name line ...} calls {line inst subckt ...}
# bad {line inst reason ...}}. Garbled structure is an error.
proc devices::read_file {path} {
    variable kinds
    set defined {}
    set calls {}
    set bad {}
    set depth 0
    set open_name ""
    set seen 0
    foreach entry [lines $path] {
        lassign $entry n t
        set w [words $t]
        set first [string tolower [lindex [split $t] 0]]
        switch -glob -- $first {
            .subckt {
                if {$depth} { error "devices: $path:$n: .subckt inside a .subckt" }
                if {[llength $w] < 2} { error "devices: $path:$n: .subckt with no name" }
                set open_name [string tolower [lindex $w 1]]
                lappend defined $open_name $n
                set depth 1
                set seen 1
            }
            .ends {
                if {!$depth} { error "devices: $path:$n: .ends with no .subckt" }
                if {[llength $w] > 1 && [string tolower [lindex $w 1]] ne $open_name} {
                    error "devices: $path:$n: .ends [lindex $w 1] closes .subckt $open_name"
                }
                set depth 0
            }
            .include - .inc - .lib {
                lappend bad $n [lindex $w 0] "pulls in text this check does not read; give the file on the command line"
            }
            .* { }
            x* {
                if {[llength $w] < 2} { error "devices: $path:$n: X instance [lindex $w 0] names no subcircuit" }
                lappend calls $n [lindex $w 0] [string tolower [lindex $w end]]
            }
            default {
                set letter [string index $first 0]
                if {[dict exists $kinds $letter]} {
                    set what [dict get $kinds $letter]
                } else {
                    set what "an element of kind '[string toupper $letter]'"
                }
                lappend bad $n [lindex [split $t] 0] "is $what, not an X instance of an allowed device"
            }
        }
    }
    if {$depth} { error "devices: $path: a .subckt is never closed by .ends" }
    if {!$seen} { error "devices: $path: no .subckt in the file" }
    return [list defined $defined calls $calls bad $bad]
}

# ----------------------------------------------------------------------------
#  Check
# ----------------------------------------------------------------------------

# Offences of a set of files read together: a list of {file line
# instance reason}. A file that can't be read or parsed is an error.
proc devices::scan {paths} {
    variable allowed
    set files {}
    set where {}
    foreach p $paths {
        set r [read_file $p]
        dict set files $p $r
        foreach {name n} [dict get $r defined] { lappend where $name [list $p $n] }
    }
    set out {}
    set named {}
    foreach {name at} $where {
        lassign $at p n
        if {$name in $allowed || [string match sky130_fd_pr__* $name]} {
            lappend out [list $p $n .subckt "$name redefines a kit device"]
        } elseif {[dict exists $named $name]} {
            lassign [dict get $named $name] p0 n0
            lappend out [list $p $n .subckt "$name is defined a second time (first at [file tail $p0]:$n0)"]
        } else {
            dict set named $name $at
        }
    }
    dict for {p r} $files {
        foreach {n inst why} [dict get $r bad] { lappend out [list $p $n $inst $why] }
        foreach {n inst sub} [dict get $r calls] {
            if {$sub in $allowed || [dict exists $named $sub]} { continue }
            if {[string match sky130_* $sub]} {
                lappend out [list $p $n $inst "calls the kit device $sub, which is not allowed here"]
            } else {
                lappend out [list $p $n $inst "calls $sub, defined in none of the files given"]
            }
        }
    }
    return [lsort -index 0 [lsort -integer -index 1 $out]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh checks/devices.tcl FILE ..."
        exit 2
    }
    if {[catch {devices::scan $argv} bad]} {
        puts stderr $bad
        exit 2
    }
    foreach b $bad {
        lassign $b p n inst why
        puts "$p:$n: $inst $why"
    }
    exit [expr {[llength $bad] ? 1 : 0}]
}
