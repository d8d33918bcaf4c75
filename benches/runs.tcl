# ============================================================================
#  runs.tcl -- run folders and benches of kc_bandgap's studies
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] bandgap.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Cells copied into a study's folder, in this order
    variable cells {kc_bandgap kc_bandgap_open}

    # Hierarchy of kc_bandgap_open's units under the benches' XDUT
    variable inner xdut.x1
}

# ----------------------------------------------------------------------------
#  Files
# ----------------------------------------------------------------------------

# Lines of a text file; kind names it when it can't be read
proc runs::read_lines {path kind} {
    if {![file readable $path]} { error "no $kind at $path" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

proc runs::write_lines {path lines} {
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Netlist of the cells, copied once into dir/cells.spice, so that every
# run of one study sees the same cells
proc runs::netlist {dir} {
    variable root
    variable cells
    set text ""
    foreach cell $cells {
        append text [join [read_lines [file join $root cells $cell.spice] netlist] \n] \n
    }
    set path [file join $dir cells.spice]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Units X<GROUP>_<k> of the groups in kc_bandgap_open of the netlist at
# path: a dict group -> list of {instance model family}, names in lower
# case, family the kit's device family (nfet, pfet, pnp ..). families,
# when not empty, lists the families a unit may be. A group without a
# unit, a unit of no kit device or of another family, no definition of
# the cell or a second one fails.
proc runs::units {path groups {families {}}} {
    set lines [read_lines $path netlist]
    set what [file tail $path]
    set out [dict create]
    set inside 0
    set defined 0
    set n 0
    foreach l $lines {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s+kc_bandgap_open(\s|$)} $l]} {
            incr defined
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $l]} { set inside 0; continue }
        if {!$inside} continue
        set fields [regexp -all -inline {\S+} $l]
        set instance [lindex $fields 0]
        if {![regexp -nocase {^X([A-Z]+[0-9]+)_[0-9]+$} $instance -> group]} continue
        set group [string toupper $group]
        if {$group ni $groups} continue
        set model [lsearch -inline -regexp -nocase $fields {^sky130_fd_pr__}]
        if {![regexp -nocase {^sky130_fd_pr__([a-z0-9]+)_} $model -> family]} {
            error "$what line $n: $instance names no kit device"
        }
        set family [string tolower $family]
        if {[llength $families] && $family ni $families} {
            set kinds [join [lrange $families 0 end-1] {, }][expr {[llength $families] > 1 ? " or " : ""}]
            error "$what line $n: $instance is not a kit $kinds[lindex $families end] ('$model')"
        }
        dict lappend out $group [list [string tolower $instance] [string tolower $model] $family]
    }
    if {!$defined} { error "$what does not define kc_bandgap_open" }
    if {$defined > 1} { error "$what defines kc_bandgap_open $defined times" }
    foreach group $groups {
        if {![dict exists $out $group]} { error "$what: kc_bandgap_open has no unit X${group}_<k>" }
    }
    return $out
}

# A wrdata table of one row, its columns names, as a dict name -> value
proc runs::read_row {path names} {
    set row [lindex [bandgap::read_table $path $names "" 1] 0]
    set out [dict create]
    foreach k $names v [lrange $row 1 end] { dict set out $k $v }
    return $out
}

# ----------------------------------------------------------------------------
#  Run folders
# ----------------------------------------------------------------------------

# Where a run stands: corner and temperature, VDD in V, and the options
# passive (kit::head's -res and -cap) and case (SIGNOFF_CORNER, the
# corner unless given)
proc runs::point {corner temp {vdd 1.8} args} {
    set point [dict create corner $corner temp $temp vdd $vdd passive {} case $corner]
    if {[llength $args] % 2} { error "runs::point: options come in pairs" }
    foreach {k v} $args {
        if {$k ni {passive case}} { error "runs::point: unknown option '$k'" }
        dict set point $k $v
    }
    return $point
}

# Run folder with its header (the kit's models at the point, .temp,
# .param vdd) and the SIGNOFF_* variables the benches read; returns the
# variables as they were, for restore
proc runs::prepare {run netlist point} {
    dict with point {}
    file delete -force $run
    file mkdir $run
    set header [file join $run header.spice]
    set text [kit::head $corner -body "" {*}$passive]
    set f [open $header w]
    puts -nonewline $f $text
    puts $f ".temp $temp\n.param vdd=$vdd"
    close $f
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $run \
        SIGNOFF_CORNER $case SIGNOFF_PROCESS $corner SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED ""]
    return $saved
}

proc runs::restore {saved} {
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
}

# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

# One bench of bandgap.tcl in dir/name at point, with settings (a dict of
# bandgap's variables, such as offset or extra) for this run alone. who
# names the study in a void line. Returns {figures lines}: figures a dict
# of its 'name = number' lines, or "void" with the reason last in lines.
proc runs::bench {who dir netlist name bench point {settings {}}} {
    set run [file join $dir $name]
    set saved [array get ::env SIGNOFF_*]
    set kept [dict create]
    try {
        prepare $run $netlist $point
        dict for {k v} $settings {
            if {![info exists ::bandgap::$k]} { error "bandgap has no setting '$k'" }
            dict set kept $k [set ::bandgap::$k]
            set ::bandgap::$k $v
        }
        lassign [bandgap::main $bench] status lines
    } on error err {
        set status 1
        set lines [list "$who $name: void: $err"]
    } finally {
        dict for {k v} $kept { set ::bandgap::$k $v }
        restore $saved
    }
    file mkdir $run
    write_lines [file join $run output.txt] $lines
    if {$status} { return [list void $lines] }
    set out [dict create]
    foreach l $lines {
        if {[regexp {^(\S+) = (\S+)$} $l -> key v]} { dict set out $key $v }
    }
    return [list $out $lines]
}

# ngspice vector of a unit {instance model family} as units gives it
proc runs::vector {unit quantity} {
    variable inner
    lassign $unit instance model family
    switch -- $family {
        nfet - pfet { return "@m.$inner.$instance.m$model\[$quantity\]" }
        pnp  - npn  { return "@q.$inner.$instance.q$model\[$quantity\]" }
        default     { error "no vectors of a kit $family ($instance)" }
    }
}

# The .op of kc_bandgap in dir/name at point, reading vectors (a dict
# name -> ngspice expression) once its guards hold. Returns {values
# lines}: values a dict of the vectors and of the .op's columns (bg_vref,
# bg_ptat, bg_idd, bg_vdd), or "void" with the reason last in lines.
proc runs::op {who dir netlist name point vectors} {
    set run [file join $dir $name]
    set saved [array get ::env SIGNOFF_*]
    set lines {}
    try {
        if {![dict size $vectors]} { error "no vectors to read" }
        prepare $run $netlist $point
        set bandgap::cell kc_bandgap
        set bandgap::counts {runs 0 rejected 0 starts 0}
        bandgap::inputs
        set lets [lmap {k expression} $vectors { string cat "let $k = " $expression }]
        set names [dict keys $vectors]
        bandgap::ngspice op [bandgap::deck op {} [list {*}[bandgap::op_lines op] {*}$lets \
            "wrdata op_units.txt [join $names]"]]
        set dc [bandgap::read_op op]
        lassign [bandgap::guards [list [list op [dict get $dc bg_vref] [dict get $dc bg_ptat]]]] summary fails
        lappend lines {*}[bandgap::note] $summary {*}$fails
        if {[llength $fails]} { error "a guard failed, no figure" }
        set values [dict merge $dc [read_row [file join $run op_units.txt] $names]]
    } on error err {
        lappend lines "$who $name: void: $err"
        set values void
    } finally {
        restore $saved
    }
    file mkdir $run
    write_lines [file join $run output.txt] $lines
    return [list $values $lines]
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

# Runs who::main on argv and exits with its status when script is the
# file tclsh was given; an error prints 'who: void: ...' and exits 1
proc runs::command {who script} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} return
    if {[catch {${who}::main $::argv} result]} {
        puts "$who: void: $result"
        exit 1
    }
    lassign $result status lines
    foreach l $lines { puts $l }
    exit $status
}
