# ============================================================================
#  kit.tcl -- kit models as every deck of the project loads them
# ============================================================================
#
#   tclsh benches/kit.tcl xhigh_po -out FILE     write the corrected body
#   tclsh benches/kit.tcl head CORNER -body FILE [-mismatch 1]
#
# Sourced, it gives kit::xhigh_po (the text of the corrected body, whole
# or, with -voltage 0, linear: without the expression's voltage terms),
# kit::write_xhigh_po, kit::head (the models part of a deck) and
# kit::spiceinit (the .spiceinit of a run folder).
# kit::command_models writes the models part of a command bench's deck,
# kit::log_faults reads an ngspice log for the lines that void a run.
#
# In ngspice 45 the kit's res_xhigh_po body is a resistor given by an
# expression, so the card's tc1, tc2 and thermal noise are never applied.
# The corrected body keeps the kit's expression, mismatch and heads, and
# puts the card's tc1 and tc2 on the instance with noisy=1, which ngspice
# does honour there. ngspice refers such instance coefficients to 27 C
# whatever .options tnom says (seen with tnom 25, 27 and 35), so the
# card's polynomial about its tnom is rewritten about 27 C, and the body
# equals the kit's at 27 C. The card takes the expression as R at its tnom
# (25 C), so this keeps every unit 0.49 % above the card's own R(27 C),
# well inside the sheet resistance's corners of 15 %.

package require Tcl 8.6

namespace eval kit {
    variable widths   {0.35 0.69 1.41 2.85 5.73}
    variable body     kc_res_xhigh_po_body
    variable kit_sub  sky130_fd_pr__res_xhigh_po
    variable card     resbody
    variable tref     27
    variable corners  {tt ss ff sf fs}

    # Passive corner that follows each MOS corner (locked corner table)
    variable passive  {tt typ ss high ff low sf typ fs typ}

    variable models_rel  continuous/models_resistors.spice
    variable widths_rel  rescap/sky130_fd_pr__model__res.model.spice
    variable lib_rel     sky130.lib.spice
}

# ----------------------------------------------------------------------------
#  Kit files
# ----------------------------------------------------------------------------

proc kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

proc kit::read_lines {path} {
    if {![file readable $path]} { error "kit: $path does not exist or can't be read" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

# Logical statements of lines first..last (1-based): {number text}, with
# '+' continuations joined and '*' comments left out.
proc kit::statements {lines first last} {
    set out {}
    for {set n $first} {$n <= $last} {incr n} {
        set t [string trim [lindex $lines [expr {$n - 1}]]]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {[llength $out]} {
                lset out end 1 "[lindex $out end 1] [string range $t 1 end]"
            }
            continue
        }
        lappend out [list $n $t]
    }
    return $out
}

# Lines first..last of the subcircuit NAME in lines.
proc kit::subckt_span {path lines name} {
    set first 0
    set n 0
    foreach l $lines {
        incr n
        if {!$first && [regexp -nocase "^\\.subckt\\s+[string map {. \\.} $name]\\s" $l]} {
            set first $n
        } elseif {$first && [regexp -nocase "^\\.ends\\s+[string map {. \\.} $name]\\s*$" $l]} {
            return [list $first $n]
        }
    }
    if {$first} { error "kit: $path line $first: subcircuit $name is never closed" }
    error "kit: $path: no subcircuit $name"
}

# Parameters of a card or instance tail: 'name = value ...', a value a
# number or a braced expression. Returns a dict; anything else is garbled.
# A card continued on '+' lines is named by its first line.
proc kit::parameters {path n text} {
    set out [dict create]
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $rest -> name rest]} {
            error "kit: $path line $n: garbled card: cannot read '$rest'"
        }
        if {[string index $rest 0] eq "\{"} {
            set depth 0
            set end -1
            for {set i 0} {$i < [string length $rest]} {incr i} {
                set c [string index $rest $i]
                if {$c eq "\{"} { incr depth }
                if {$c eq "\}"} { incr depth -1; if {!$depth} { set end $i; break } }
            }
            if {$end < 0} { error "kit: $path line $n: garbled card: unclosed brace in $name" }
            set value [string range $rest 1 [expr {$end - 1}]]
            set rest [string trim [string range $rest [expr {$end + 1}] end]]
        } else {
            regexp {^(\S*)\s*(.*)$} $rest -> value rest
            if {![string is double -strict $value]} {
                error "kit: $path line $n: garbled card: $name = '$value' is not a number"
            }
        }
        dict set out [string tolower $name] $value
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Corrected res_xhigh_po body
# ----------------------------------------------------------------------------

# Card polynomial about tnom rewritten about tref: the same curve, scaled
# to 1 at tref. Returns {tc1 tc2} as ngspice expressions.
proc kit::rereference {tc1 tc2 tnom} {
    variable tref
    set d [expr {$tref - $tnom}]
    set a "($tc1)"
    set b "($tc2)"
    set den "(1+$a*($d)+$b*($d)*($d))"
    return [list "($a+2*$b*($d))/$den" "$b/$den"]
}

# Text of the corrected body and of the five width subcircuits that call
# it. -models and -widths name other files than the kit's (tests do).
proc kit::xhigh_po {args} {
    variable widths
    variable body
    variable kit_sub
    variable card
    variable models_rel
    variable widths_rel
    set o [dict create -models "" -widths "" -voltage 1]
    if {[llength $args] % 2} { error "kit::xhigh_po: options come in pairs" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "kit::xhigh_po: unknown option '$k'" }
        dict set o $k $v
    }
    set voltage [dict get $o -voltage]
    if {$voltage ni {0 1}} { error "kit::xhigh_po: -voltage is 0 or 1, not '$voltage'" }
    set mpath [dict get $o -models]
    if {$mpath eq ""} { set mpath [file join [root] $models_rel] }
    set wpath [dict get $o -widths]
    if {$wpath eq ""} { set wpath [file join [root] $widths_rel] }

    # base subcircuit: card and body instance
    set lines [read_lines $mpath]
    lassign [subckt_span $mpath $lines $kit_sub] first last
    set cardline 0
    set instline 0
    foreach s [statements $lines $first $last] {
        lassign $s n t
        if {[regexp -nocase "^\\.model\\s+$card\\s+r(\\s.*)?$" $t -> ptext]} {
            set cardline $n
            set cp [parameters $mpath $n $ptext]
        } elseif {[regexp -nocase "^rbody\\s+\\S+\\s+\\S+\\s+$card\\s+r\\s*=" $t]} {
            set instline $n
        }
    }
    if {!$cardline} {
        error "kit: $mpath lines $first-$last: subcircuit $kit_sub has no .model $card card"
    }
    foreach k {tc1 tc2 tnom} {
        if {![dict exists $cp $k]} { error "kit: $mpath line $cardline: card $card has no $k" }
    }
    if {![string is double -strict [dict get $cp tnom]]} {
        error "kit: $mpath line $cardline: card $card: tnom '[dict get $cp tnom]' is not a number"
    }
    if {!$instline} {
        error "kit: $mpath lines $first-$last: no body instance 'rbody ... $card r = {...}' in $kit_sub"
    }
    lassign [rereference [dict get $cp tc1] [dict get $cp tc2] [dict get $cp tnom]] tc1 tc2

    # copy, line by line
    set out {}
    lappend out "* kc_res_xhigh_po.spice -- corrected res_xhigh_po body[expr {$voltage ? "" : ", linear"}]"
    lappend out "* Generated by benches/kit.tcl from the installed kit; do not edit."
    if {!$voltage} {
        lappend out "* Linear: the expression's voltage and substrate terms are left out, so the"
        lappend out "* body is R = rbody of the kit, its mismatch, heads and parasitic capacitance kept."
    }
    lappend out "* Source: subcircuit $kit_sub of [file tail [file dirname $mpath]]/[file tail $mpath],"
    lappend out "* lines $first-$last, card $card at line $cardline: tc1 = [dict get $cp tc1],"
    lappend out "* tc2 = [dict get $cp tc2], tnom = [dict get $cp tnom] C; on the instance rewritten about"
    lappend out "* $kit::tref C (the reference ngspice takes for instance coefficients) with noisy=1."
    set inbody 0
    for {set n $first} {$n <= $last} {incr n} {
        set l [lindex $lines [expr {$n - 1}]]
        set cont [expr {[string index [string trim $l] 0] eq "+"}]
        if {!$cont} { set inbody 0 }
        if {$n == $first} {
            regsub -nocase "^(\\.subckt\\s+)${kit_sub}(\\s)" $l "\\1$body\\2" l
        } elseif {$n == $last} {
            set l ".ends $body"
        } elseif {$n == $cardline || ($cont && $inbody eq "card")} {
            if {$n == $cardline} { lappend out "* card $card: its tc1, tc2 are on the body instance above" }
            set inbody card
            continue
        } elseif {$n == $instline} {
            regsub -nocase "^(rbody\\s+\\S+\\s+\\S+\\s+)$card\\s+" $l "\\1" l
            if {!$voltage} {
                regexp -nocase {^(rbody\s+\S+\s+\S+\s+)} $l -> nodes
                set l "${nodes}r = \{rbody\}"
            }
            set inbody inst
        } elseif {$cont && $inbody eq "inst" && !$voltage} {
            set l ""
        }
        if {$l ne "" || !$cont} { lappend out $l }
        # the coefficients go after the instance's last continuation line
        set next [string trim [lindex $lines $n]]
        if {$inbody eq "inst" && [string index $next 0] ne "+"} {
            lappend out "+ tc1 = \{$tc1\} tc2 = \{$tc2\} noisy = 1"
            set inbody 0
        }
    }

    # width subcircuits
    set wlines [read_lines $wpath]
    foreach w $widths {
        set name ${kit_sub}_[string map {. p} [format %.2f $w]]
        lassign [subckt_span $wpath $wlines $name] wf wl
        set calls 0
        lappend out ""
        for {set n $wf} {$n <= $wl} {incr n} {
            set l [lindex $wlines [expr {$n - 1}]]
            if {[regexp -nocase "^x\\S*\\s.*\\s$kit_sub\\s" $l]} {
                if {![regexp -nocase "\\sw\\s*=\\s*([string map {. \\.} $w])(\\s|$)" $l]} {
                    error "kit: $wpath line $n: $name does not call $kit_sub with w=$w"
                }
                regsub -nocase "(\\s)${kit_sub}(\\s)" $l "\\1$body\\2" l
                incr calls
            }
            lappend out $l
        }
        if {$calls != 1} {
            error "kit: $wpath lines $wf-$wl: $name calls $kit_sub $calls times, not once"
        }
    }
    return [join $out \n]\n
}

proc kit::write_xhigh_po {path args} {
    set text [xhigh_po {*}$args]
    file mkdir [file dirname [file normalize $path]]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
    return $path
}

# ----------------------------------------------------------------------------
#  Deck head
# ----------------------------------------------------------------------------

# Cards of one section of the combined library, the sections it calls
# written out and every include given its whole path.
proc kit::section {path name} {
    set lines [read_lines $path]
    set start -1
    set n 0
    foreach l $lines {
        if {[regexp "^\\.lib\\s+$name\\s*$" $l]} { set start $n; break }
        incr n
    }
    if {$start < 0} { error "kit: $path: no section $name" }
    set out {}
    set dir [file dirname $path]
    for {set n [expr {$start + 1}]} {$n < [llength $lines]} {incr n} {
        set l [string trim [lindex $lines $n]]
        if {[regexp {^\.endl} $l]} { return $out }
        set words [lmap x [regexp -all -inline {\S+} $l] { string trim $x "\"'" }]
        switch -glob -- [string tolower [lindex $words 0]] {
            .lib     { lappend out {*}[section [file join $dir [lindex $words 1]] [lindex $words 2]] }
            .include - .inc { lappend out ".include \"[file join $dir [lindex $words 1]]\"" }
            .*       { lappend out $l }
        }
    }
    error "kit: $path: section $name is never closed"
}

# The models part of a deck for one corner: the corrected body first
# (ngspice keeps the first definition of a subcircuit), then the kit's
# combined library once, its resistor and capacitor sections following
# the MOS corner as the locked corner table has them.
#   -body FILE      corrected body (kit::write_xhigh_po); "" loads the
#                   kit's own flat body, for the case that shows it
#   -mismatch 0|1   the section with mismatch (_mm)
#   -res, -cap      typ, low or high, in place of the table's
proc kit::head {corner args} {
    variable corners
    variable passive
    variable lib_rel
    if {$corner ni $corners} { error "kit::head: unknown corner '$corner' (known: $corners)" }
    set o [dict create -body - -mismatch 0 -res [dict get $passive $corner] -cap [dict get $passive $corner]]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "kit::head: unknown option '$k'" }
        dict set o $k $v
    }
    if {[llength $args] % 2} { error "kit::head: options come in pairs" }
    set body [dict get $o -body]
    if {$body eq "-"} { error "kit::head: -body is required (\"\" for the kit's own body)" }
    if {$body ne "" && ![file readable $body]} { error "kit::head: no corrected body at $body" }
    if {[dict get $o -mismatch] ni {0 1}} { error "kit::head: -mismatch is 0 or 1" }
    foreach k {-res -cap} {
        if {[dict get $o $k] ni {typ low high}} { error "kit::head: $k is typ, low or high" }
    }
    set res [dict get $o -res]
    set cap [dict get $o -cap]
    if {($res eq "typ") != ($cap eq "typ")} {
        error "kit::head: the kit moves resistors and capacitors together: -res $res with -cap $cap"
    }
    set sec $corner[expr {[dict get $o -mismatch] ? "_mm" : ""}]
    set text [join [section [file join [root] $lib_rel] $sec] \n]
    if {$res ne "typ"} {
        if {[string first res_nom $text] < 0} { error "kit: section $sec names no passive corner to replace" }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    set out "* models: [expr {$body eq "" ? "the kit's own res_xhigh_po body" : "corrected res_xhigh_po body"}],\
        then section $sec of sky130.lib.spice with res $res, cap $cap\n"
    if {$body ne ""} { append out ".include \"[file normalize $body]\"\n" }
    append out $text\n
    return $out
}

# The models part of a command bench's deck (signoff's command = "...",
# which has the kit's models in $SIGNOFF_HEADER): the corrected body
# written into the run folder dir and included first, then the header.
# voltage 0 writes the linear body, 1 the kit's whole expression.
# Returns the text; a header that can't be read fails.
proc kit::command_models {dir header {voltage 0}} {
    if {$header eq "" || ![file readable $header]} {
        error "kit::command_models: no readable header at '$header'"
    }
    if {![file isdirectory $dir]} { error "kit::command_models: no run folder at '$dir'" }
    set body [write_xhigh_po [file join [file normalize $dir] kc_res_xhigh_po.spice] -voltage $voltage]
    set out "* models: corrected res_xhigh_po body[expr {$voltage ? "" : ", linear"}], then the run's header\n"
    append out ".include \"$body\"\n"
    append out ".include \"[file normalize $header]\"\n"
    return $out
}

# MiM capacitance per area (F/um^2) of cap_mim_m3_1 at a corner: the
# camimc of the passive corner file that kit::head loads there.
proc kit::camimc {corner} {
    set files {}
    foreach l [split [kit::head $corner -body ""] \n] {
        if {[regexp {^\.include\s+"([^"]*__lin\.spice)"} $l -> f]} { lappend files $f }
    }
    if {[llength $files] != 1} {
        error "kit::camimc: the models at $corner load [llength $files] passive corner files, need 1"
    }
    set f [lindex $files 0]
    set n 0
    foreach l [read_lines $f] {
        incr n
        if {[string index [string trimleft $l] 0] eq "*"} continue
        if {[regexp {camimc\s*=\s*([^\s;]+)} $l -> v]} {
            if {![string is double -strict $v] || !($v > 0)} {
                error "kit::camimc: $f line $n: camimc '$v' is not a positive number"
            }
            return $v
        }
    }
    error "kit::camimc: $f gives no camimc"
}

# .spiceinit of a run folder: one thread, as signoff's runs on this kit.
# The kit's spinit sets ngbehavior=hsa for BSIM4's binning on W per
# finger, which wnflag=1 gives alone. hsa is left out: under it ngspice 45
# solves every point of a .dc sweep as a fresh operating point (junction
# initialisation, gmin stepping) in place of starting from the point
# before, which made kc_bandgap's VDD sweep some 50 times slower and its
# upward direction meaningless (docs/bandgap.md, section 4).
proc kit::spiceinit {} {
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset wnflag=1\n"
}

# ----------------------------------------------------------------------------
#  ngspice logs
# ----------------------------------------------------------------------------

# Lines of an ngspice log that void a run, and the count of trial points
# rejected by the resistor body. Under the whole expression the corrected
# body's noise source (noisy = 1) divides by sqrt(R), and the kit's R of a
# unit turns negative above about 50 V across it. A Newton trial point
# that wild stops there on 'Error: X out of range for sqrt' with 'in line
# b....brbody_N' below it; ngspice rejects the point and goes on, taking
# no value from it. That pair alone is not a fault.
#   lines   {number text ...}, the log's lines in order, trimmed
# Returns {{number text ...} rejected}.
proc kit::log_faults {lines} {
    set bad {}
    set rejected 0
    set count [expr {[llength $lines] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set n    [lindex $lines [expr {2 * $i}]]
        set line [lindex $lines [expr {2 * $i + 1}]]
        set next [lindex $lines [expr {2 * $i + 3}]]
        if {[regexp {^Error: -[0-9.eE+-]+ out of range for sqrt$} $line]
                && [regexp {^in line b\.\S+\.brbody_[0-9]+$} $next]} {
            incr rejected
            incr i
            continue
        }
        if {[regexp -nocase {\m(error|aborted)\M|failed!|=\s*failed\M|solution failed} $line]} {
            lappend bad $n $line
        }
    }
    return [list $bad $rejected]
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        set argv [lassign $argv what]
        switch -- $what {
            xhigh_po {
                if {[llength $argv] != 2 || [lindex $argv 0] ne "-out"} {
                    error "usage: tclsh benches/kit.tcl xhigh_po -out FILE"
                }
                puts "kit: wrote [kit::write_xhigh_po [lindex $argv 1]]"
            }
            head {
                set argv [lassign $argv corner]
                puts -nonewline [kit::head $corner {*}$argv]
            }
            default { error "usage: tclsh benches/kit.tcl xhigh_po -out FILE | head CORNER -body FILE ..." }
        }
    } err]
    if {$status} { puts stderr $err; exit 1 }
    exit 0
}
