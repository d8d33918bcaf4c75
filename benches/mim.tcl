# ============================================================================
#  mim.tcl -- bench mim: capacitance of kc_mim, run by signoff
# ============================================================================
#
#   tclsh benches/mim.tcl
#
# signoff runs it as a command bench once for each corner, from the
# project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_PROCESS set. One .ac point drives each plate of its own copy of
# kc_mim (ports: top plate, bottom plate, tie) with every other port held
# at 0 V through an ammeter. It prints:
#
#   figure     what
#   c_pf       capacitance between the plates, the top plate driven, pF
#   hand_pf    units x (camimc w l + 2 cpmimc (w + l)) from Cc's entry of
#              the sizes file and the kit's card at the corner, pF
#   err_pct    100 (c_pf / hand_pf - 1)
#   wiring_pf  capacitors of the netlist between the two plate nets, pF
#   top_pf     top plate to the tie, pF
#   bottom_pf  bottom plate to the tie, pF
#
# The run is void, with exit status 1 and no figure, on an ngspice error,
# a missing or garbled table or netlist, a card's camimc or cpmimc that
# differs from the run's header, or a plate capacitance that reads
# differently from the two plates.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cells kc_bandgap_spice.tcl]

namespace eval mim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell      kc_mim
    variable entry     Cc
    variable frequency 1e5        ;# Hz, in the loop's crossover region
    # Largest relative difference of the plate capacitance read from the
    # two plates, and of the header's card values from the kit's. Both
    # are exact in a linear .ac solution and in the card, to rounding.
    variable agree     1e-6
    variable done      "MIM DECK DONE"
}

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

proc mim::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc mim::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# A SPICE value with an optional scale letter, in its base unit
proc mim::value {s} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)(?:F)?$} $s -> number scale]} {
        error "'$s' is not a capacitance"
    }
    if {$scale eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# The kit's perimeter term (F/um) of cap_mim_m3_1 at a corner: cpmimc of
# the passive corner file that kit::head loads there, as kit::camimc
# reads the area term.
proc mim::cpmimc {corner} {
    set files {}
    foreach l [split [kit::head $corner -body ""] \n] {
        if {[regexp {^\.include\s+"([^"]*__lin\.spice)"} $l -> f]} { lappend files $f }
    }
    if {[llength $files] != 1} {
        error "mim::cpmimc: the models at $corner load [llength $files] passive corner files, need 1"
    }
    return [card_value [lindex $files 0] cpmimc]
}

# A parameter of a passive corner file: positive, given once
proc mim::card_value {path name} {
    set n 0
    set found {}
    foreach l [kit::read_lines $path] {
        incr n
        if {[string index [string trimleft $l] 0] eq "*"} continue
        if {[regexp "(?:^|\[\\s+\])$name\\s*=\\s*(\[^\\s;\]+)" $l -> v]} {
            if {![is_number $v] || !($v > 0)} {
                error "mim: $path line $n: $name '$v' is not a positive number"
            }
            lappend found $n $v
        }
    }
    if {![llength $found]} { error "mim: $path gives no $name" }
    if {[llength $found] > 2} { error "mim: $path gives $name on lines [join [dict keys $found] {, }]" }
    return [lindex $found 1]
}

# Cc's entry {w l units} of a sizes file
proc mim::entry {path} {
    variable entry
    set s [bgspice::check [bgspice::read_sizes $path]]
    return [dict get $s mim $entry]
}

# The hand figure in pF: units in parallel, each area and perimeter
proc mim::hand {w l units camimc cpmimc} {
    return [expr {$units * ($camimc * $w * $l + 2 * $cpmimc * ($w + $l)) * 1e12}]
}

# Ports of the cell's subcircuit and the sum of its capacitors between
# the first two, in F. Only a C element counts; a device line (X) does not.
proc mim::wiring {path} {
    variable cell
    set lines [kit::read_lines $path]
    set ports ""
    set inside 0
    set sum 0.0
    set n 0
    foreach l $lines {
        incr n
        set t [string trim $l]
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $t -> ports]} {
            set inside $n
            set ports [regexp -all -inline {\S+} $ports]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $t]} { set inside 0; break }
        if {[string match -nocase c* $t]} {
            set w [regexp -all -inline {\S+} $t]
            if {[llength $w] < 4} { error "$path line $n: garbled capacitor '$t'" }
            if {[catch {value [lindex $w 3]} c]} { error "$path line $n: $c" }
            set a [string toupper [lindex $w 1]]
            set b [string toupper [lindex $w 2]]
            set plates [lmap p [lrange $ports 0 1] { string toupper $p }]
            if {$a ne $b && $a in $plates && $b in $plates} {
                set sum [expr {$sum + $c}]
            }
        }
    }
    if {$ports eq ""} { error "$path defines no subcircuit $cell" }
    if {$inside} { error "$path line $inside: subcircuit $cell is never closed" }
    if {[llength $ports] != 3} {
        error "$path: $cell has ports '[join $ports]', need three (top plate, bottom plate, tie)"
    }
    return [list $ports $sum]
}

# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

# Copy T drives the top plate, copy B the bottom plate; every other port
# is held at 0 V through an ammeter. Two sources carry the header's
# camimc and cpmimc, in fF, to the .op table.
proc mim::deck {header netlist} {
    variable cell
    variable frequency
    variable done
    set out "* bench mim: $cell, process [setting SIGNOFF_PROCESS]\n"
    append out ".include \"$header\"\n"
    append out ".include \"$netlist\"\n\n"
    append out "XT t_top t_bottom t_tie $cell\n"
    append out "VTTOP    t_top    0 dc 0 ac 1\n"
    append out "VTBOTTOM t_bottom 0 dc 0\n"
    append out "VTTIE    t_tie    0 dc 0\n"
    append out "XB b_top b_bottom b_tie $cell\n"
    append out "VBTOP    b_top    0 dc 0\n"
    append out "VBBOTTOM b_bottom 0 dc 0 ac 1\n"
    append out "VBTIE    b_tie    0 dc 0\n"
    append out "VCAREA   card_area      0 dc {camimc*1e15}\n"
    append out "VCPERIM  card_perimeter 0 dc {cpmimc*1e15}\n"
    append out "\n"
    append out ".control\nset wr_vecnames\nset wr_singlescale\n"
    append out "op\n"
    append out "let card_area = v(card_area)\n"
    append out "let card_perimeter = v(card_perimeter)\n"
    append out "wrdata mim_op.txt card_area card_perimeter\n"
    append out "ac lin 1 $frequency $frequency\n"
    append out "let w = 2 * pi * real(frequency)\n"
    append out "let c_top_bottom = imag(i(vtbottom)) / w\n"
    append out "let c_top_tie = imag(i(vttie)) / w\n"
    append out "let c_bottom_top = imag(i(vbtop)) / w\n"
    append out "let c_bottom_tie = imag(i(vbtie)) / w\n"
    append out "wrdata mim_ac.txt c_top_bottom c_top_tie c_bottom_top c_bottom_tie\n"
    append out "echo \"$done\"\n.endc\n.end\n"
    return $out
}

# The one row of a wrdata table: a dict of its named columns
proc mim::read_row {path names} {
    if {![file readable $path]} { error "no table [file tail $path]: the deck did not write it" }
    set what [file tail $path]
    set lines {}
    foreach l [kit::read_lines $path] {
        if {[string trim $l] ne ""} { lappend lines $l }
    }
    if {[llength $lines] != 2} { error "$what: [llength $lines] lines, need a header and one row" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $head 1 end] ne $names} {
        error "$what: header '[join $head]' is not 'SCALE [join $names]'"
    }
    set row [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $row] != [llength $head]} {
        error "$what: [llength $row] values, need [llength $head] (cut short or garbled)"
    }
    set out [dict create]
    foreach name $names v [lrange $row 1 end] {
        if {![is_number $v]} { error "$what: '$v' is not a number" }
        dict set out $name [expr {double($v)}]
    }
    return $out
}

# Writes the deck and runs ngspice in the run folder
proc mim::ngspice {dir deck} {
    variable done
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "ngspice is not on PATH" }
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f
    set f [open [file join $dir mim.sp] w]
    puts -nonewline $f $deck
    close $f
    file delete [file join $dir mim.log] [file join $dir mim_op.txt] [file join $dir mim_ac.txt]
    set old [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$exe -b mim.sp >& mim.log}]
    } finally {
        cd $old
    }
    set numbered {}
    set n 0
    foreach line [kit::read_lines [file join $dir mim.log]] { lappend numbered [incr n] [string trim $line] }
    set bad [lmap {n line} [lindex [kit::log_faults $numbered] 0] { set line }]
    if {$rc} { set bad [linsert $bad 0 "exit status non-zero"] }
    if {[llength $bad]} { error "ngspice: [join [lrange $bad 0 2] { | }], see mim.log" }
    if {[lsearch -regexp [lmap {n line} $numbered { set line }] "^\"?$done\"?$"] < 0} {
        error "ngspice did not finish the control script, see mim.log"
    }
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Figures from the tables, the card's values and the netlist's wiring
proc mim::figures {op ac hand_pf card wiring} {
    variable agree
    lassign $card camimc cpmimc
    foreach {name kit} [list card_area $camimc card_perimeter $cpmimc] {
        set run [expr {[dict get $op $name] * 1e-15}]
        if {abs($run / $kit - 1) > $agree} {
            error "the run's header gives [string map {card_area camimc card_perimeter cpmimc} $name]\
                = [format %.6g $run], the kit's card at this corner [format %.6g $kit]: the hand figure\
                would be another corner's"
        }
    }
    set c  [dict get $ac c_top_bottom]
    set c2 [dict get $ac c_bottom_top]
    if {!($c > 0) || abs($c2 / $c - 1) > $agree} {
        error "the plates read [format %.6g $c] F from the top and [format %.6g $c2] F from the bottom"
    }
    set c_pf [expr {$c * 1e12}]
    return [list \
        c_pf      [format %.5f $c_pf] \
        hand_pf   [format %.5f $hand_pf] \
        err_pct   [format %.4f [expr {100 * ($c_pf / $hand_pf - 1)}]] \
        wiring_pf [format %.5f [expr {$wiring * 1e12}]] \
        top_pf    [format %.5f [expr {[dict get $ac c_top_tie] * 1e12}]] \
        bottom_pf [format %.5f [expr {[dict get $ac c_bottom_tie] * 1e12}]]]
}

# Runs the bench; returns {status lines}
proc mim::main {} {
    variable root
    if {[catch {
        set header  [file normalize [setting SIGNOFF_HEADER]]
        set netlist [file normalize [setting SIGNOFF_NETLIST]]
        set dir     [file normalize [setting SIGNOFF_DIR]]
        set process [setting SIGNOFF_PROCESS]
        if {![file readable $header]} { error "SIGNOFF_HEADER: no readable file at $header" }
        if {![file isdirectory $dir]} { error "SIGNOFF_DIR: no folder at $dir" }
        lassign [entry [file join $root cells kc_bandgap.sizes.tcl]] w l units
        set card [list [kit::camimc $process] [cpmimc $process]]
        set hand_pf [hand $w $l $units {*}$card]
        lassign [wiring $netlist] ports wiring
        ngspice $dir [deck $header $netlist]
        set op [read_row [file join $dir mim_op.txt] {card_area card_perimeter}]
        set ac [read_row [file join $dir mim_ac.txt] {c_top_bottom c_top_tie c_bottom_top c_bottom_tie}]
        set figures [figures $op $ac $hand_pf $card $wiring]
    } err]} {
        return [list 1 [list "mim: void: $err"]]
    }
    return [list 0 [lmap {name value} $figures { string cat "$name = $value" }]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [mim::main] status lines
    foreach l $lines { puts $l }
    exit $status
}
