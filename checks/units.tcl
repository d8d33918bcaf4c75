# units: no device instance in a schematic carries m= or mult= (design
# review B3). The kit draws mismatch once per instance, so m copies one
# draw over m devices (sigma grows by sqrt(m)) and mult only scales it;
# every matched unit must be an instance of its own.
#
#   tclsh checks/units.tcl FILE ...   prints each offending instance and
#                                     exits 1 if there is one; a file
#                                     that can't be read or parsed
#                                     exits 2.
#
# A schematic here is SPICE: '*' comments, '+' continuation lines, one or
# more .subckt ... .ends blocks. A file with no .subckt, a .subckt left
# open, an .ends with no .subckt, or a '+' line with nothing to continue
# is garbled and fails: it is never read as clean.

namespace eval units {}

# Logical lines of a SPICE file: {number text} with continuations joined.
proc units::lines {path} {
    if {![file readable $path]} {
        error "units: can't read '$path'"
    }
    set f [open $path r]
    set raw [split [read $f] \n]
    close $f
    set out {}
    set n 0
    foreach line $raw {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        # An inline comment after ';' or '$ ' is not part of the line.
        regsub {\s(;|\$)\s.*$} $t "" t
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} {
                error "units: $path:$n: a '+' line with nothing to continue"
            }
            set last [lindex $out end]
            lset out end 1 "[lindex $last 1] [string range $t 1 end]"
            continue
        }
        lappend out [list $n $t]
    }
    return $out
}

# Offending instances of one file: a list of {line instance parameter}.
proc units::scan {path} {
    set bad {}
    set depth 0
    set seen 0
    foreach entry [units::lines $path] {
        lassign $entry n t
        set word [string tolower [lindex [split $t] 0]]
        switch -glob -- $word {
            .subckt {
                if {$depth} { error "units: $path:$n: .subckt inside a .subckt" }
                set depth 1
                set seen 1
            }
            .ends {
                if {!$depth} { error "units: $path:$n: .ends with no .subckt" }
                set depth 0
            }
            .* { }
            default {
                foreach tok [regexp -all -inline {\S+} [string map {" = " = "= " = " =" =} $t]] {
                    if {[regexp -nocase {^(m|mult)=} $tok -> p]} {
                        lappend bad [list $n [lindex [split $t] 0] [string tolower $p]]
                    }
                }
            }
        }
    }
    if {$depth} { error "units: $path: a .subckt is never closed by .ends" }
    if {!$seen} { error "units: $path: no .subckt in the file" }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh checks/units.tcl FILE ..."
        exit 2
    }
    set status 0
    foreach path $argv {
        if {[catch {units::scan $path} bad]} {
            puts stderr $bad
            exit 2
        }
        foreach b $bad {
            lassign $b n inst p
            puts "$path:$n: $inst carries $p= (make each unit its own instance)"
            set status 1
        }
    }
    exit $status
}
