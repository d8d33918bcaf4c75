# ============================================================================
#  bodies.tcl -- linear against whole res_xhigh_po body on kc_bandgap
# ============================================================================
#
#   tclsh benches/bodies.tcl op CORNER DIR     VREF at 0, 27, 100 C, each body
#   tclsh benches/bodies.tcl all DIR           tc and vdd_min, five corners
#
# The benches load the linear corrected body (benches/kit.tcl, -voltage 0);
# this holds it to the kit's whole expression (-voltage 1) through the
# benches of benches/bandgap.tcl, on cells/kc_bandgap.spice, with the
# models as signoff gives them. Each run has its own folder under DIR.
# Exit status 0 when every difference is inside its limit, 1 otherwise
# or when any run voids.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval bodies {
    variable corners {tt ss ff sf fs}
    variable temps   {0 27 100}

    # Limits: figure -> largest difference between the bodies
    variable limits {
        vref_mv    0.2
        tc_ppm     0.5
        vdd_min_v  0.001
    }
}

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

# One bench at corner and temp with body voltage (0 or 1) in its own
# folder. A run that voids is tried again with each of bandgap.tcl's
# restart options in turn, added to every deck: under the whole
# expression the first operating point of tc at sf failed with the
# defaults (gmin stepping, source stepping and the transient operating
# point). Returns {figures note}: the figures as a dict, and the option
# used or ""; a run that voids every time returns figures "void".
proc bodies::run {dir netlist bench corner temp voltage} {
    set name ${bench}_${corner}_${temp}_[expr {$voltage ? "whole" : "linear"}]
    set tries [list {} {*}[lmap o $bandgap::restart_options { list $o }]]
    set k 0
    foreach extra $tries {
        set run $name[expr {$k ? "_$k" : ""}]
        incr k
        lassign [runs::bench bodies $dir $netlist $run $bench [runs::point $corner $temp] \
            [list voltage $voltage extra $extra]] figures lines
        if {$figures eq "void"} continue
        return [list $figures [join $extra]]
    }
    return [list void "void in every try"]
}

# Value of figure from a run's result, or "void"; notes go to the caller
proc bodies::value {result figure label notes} {
    upvar 1 $notes n
    lassign $result figures note
    if {$note ne ""} { lappend n "note: $label: $note" }
    if {$figures eq "void"} { return void }
    return [dict get $figures $figure]
}

# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

# rows: list of {label figure linear whole}. Returns {status lines}: a line
# a row with its difference, then the worst of each figure against its
# limit; status 1 when a worst is past its limit, a figure has no limit or
# a value is not a number.
proc bodies::compare {rows} {
    variable limits
    if {![llength $rows]} { return [list 1 [list "bodies: no rows to compare"]] }
    set lines {}
    set worst [dict create]
    set status 0
    foreach r $rows {
        lassign $r label figure lin whole
        if {![dict exists $limits $figure]} {
            lappend lines "bodies: $label: no limit for figure '$figure'"
            set status 1
            continue
        }
        if {![string is double -strict $lin] || ![string is double -strict $whole]} {
            lappend lines "bodies: $label: $figure is not a number (linear '$lin', whole '$whole')"
            set status 1
            continue
        }
        set d [expr {$lin - $whole}]
        lappend lines [format "%-22s %-10s linear %-12s whole %-12s difference %+.6g" $label $figure $lin $whole $d]
        if {![dict exists $worst $figure] || abs($d) > abs([lindex [dict get $worst $figure] 0])} {
            dict set worst $figure [list $d $label]
        }
    }
    dict for {figure w} $worst {
        lassign $w d label
        set limit [dict get $limits $figure]
        set ok [expr {abs($d) <= $limit}]
        if {!$ok} { set status 1 }
        lappend lines [format "%s %s: worst difference %+.6g at %s, limit %g" \
            [expr {$ok ? "PASS" : "FAIL"}] $figure $d $label $limit]
    }
    return [list $status $lines]
}

# ----------------------------------------------------------------------------
#  Modes
# ----------------------------------------------------------------------------

# One row: bench at corner and temp under each body, {label figure
# linear whole}; notes of retried runs go to the caller
proc bodies::row {dir netlist bench figure corner temp label notes} {
    upvar 1 $notes n
    set v {}
    foreach voltage {0 1} {
        lappend v [value [run $dir $netlist $bench $corner $temp $voltage] $figure \
            "$bench $label body $voltage" n]
    }
    return [list $label $figure {*}$v]
}

# VREF at 0, 27 and 100 C at one corner
proc bodies::op_rows {dir corner notes} {
    upvar 1 $notes n
    variable temps
    set netlist [runs::netlist $dir]
    set rows {}
    foreach t $temps {
        lappend rows [row $dir $netlist vref vref_mv $corner $t "$corner $t C" n]
    }
    return $rows
}

# tc at each corner, vdd_min at each corner and temperature
proc bodies::all_rows {dir notes} {
    upvar 1 $notes n
    variable corners
    variable temps
    set netlist [runs::netlist $dir]
    set rows {}
    foreach c $corners {
        lappend rows [row $dir $netlist tc tc_ppm $c 27 $c n]
        foreach t $temps {
            lappend rows [row $dir $netlist vdd vdd_min_v $c $t "$c $t C" n]
        }
    }
    return $rows
}

proc bodies::main {argv} {
    variable corners
    set notes {}
    set mode [lindex $argv 0]
    switch -- $mode {
        op {
            if {[llength $argv] != 3} { error "usage: tclsh benches/bodies.tcl op CORNER DIR" }
            lassign $argv - corner dir
            if {$corner ni $corners} { error "bodies: unknown corner '$corner' (known: $corners)" }
            file mkdir $dir
            set rows [op_rows [file normalize $dir] $corner notes]
        }
        all {
            if {[llength $argv] != 2} { error "usage: tclsh benches/bodies.tcl all DIR" }
            set dir [lindex $argv 1]
            file mkdir $dir
            set rows [all_rows [file normalize $dir] notes]
        }
        default { error "usage: tclsh benches/bodies.tcl op CORNER DIR | all DIR" }
    }
    lassign [compare $rows] status lines
    return [list $status [list {*}$notes {*}$lines]]
}

runs::command bodies [info script]
