# ============================================================================
#  usage.test -- every example of docs/kouri.md, run as written
# ============================================================================
#
# The page's tcl blocks are transcripts: a line '% COMMAND' is run at the
# global level from the project's root, and the lines up to the next
# command are its result, joined with single spaces. A command with no
# lines has an empty result. A result of '...' is not shown, which only
# a command that calls no kouri proc may have. Option tables are held to
# the defaults in kouri::defaults, and the Magic command of the sh block
# to the Makefile's.
package require tcltest
namespace import -force tcltest::*
package require kouri

set ku_page [file join $kt_root docs kouri.md]

# ---- reading the page ------------------------------------------------------

# Lines of a file, or an error naming it
proc ku_lines {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return [split $text \n]
}

# Fenced blocks of a language: a list of {first-line lines}
proc ku_blocks {lines language} {
    set blocks {}
    set inside 0
    set n 0
    foreach line $lines {
        incr n
        if {!$inside && $line eq "```$language"} {
            set inside 1
            set first [expr {$n + 1}]
            set body {}
        } elseif {$inside && $line eq "```"} {
            set inside 0
            lappend blocks [list $first $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "a $language block opened at line [expr {$first - 1}] is not closed"
    }
    return $blocks
}

# Examples of the tcl blocks: a list of {line command result}
proc ku_examples {lines} {
    set examples {}
    foreach block [ku_blocks $lines tcl] {
        lassign $block n body
        set command ""
        foreach line $body {
            if {[string match "% *" $line]} {
                if {$command ne ""} {
                    lappend examples [list $at $command [join $result " "]]
                }
                set command [string range $line 2 end]
                set at $n
                set result {}
            } elseif {$command eq ""} {
                error "line $n of a tcl block is a result without a command: '$line'"
            } else {
                lappend result $line
            }
            incr n
        }
        if {$command eq ""} {
            error "the tcl block at line [lindex $block 0] holds no command"
        }
        lappend examples [list $at $command [join $result " "]]
    }
    return $examples
}

# Rows of the option table in the section of a proc: a dict of option
# -> default as shown
proc ku_option_rows {lines proc} {
    set rows [dict create]
    set inside 0
    foreach line $lines {
        if {[string match "#*" $line]} {
            set inside [string match "*kouri::$proc" $line]
            continue
        }
        if {$inside && [regexp {^\| `-([a-z_]+)` \| `([^`]*)` \| [^|]+ \| [^|]+ \|$} $line -> option value]} {
            dict set rows $option $value
        }
    }
    return $rows
}

# Run the examples in order from the project's root; returns the misses
proc ku_run {examples} {
    global kt_root
    set misses {}
    set here [pwd]
    cd $kt_root
    foreach example $examples {
        lassign $example n command expected
        if {[catch {uplevel #0 $command} result]} {
            lappend misses "line $n: '$command' failed: $result"
        } elseif {$expected eq "..."} {
            if {[string match *kouri::* $command]} {
                lappend misses "line $n: '$command' calls kouri and hides its result"
            }
        } elseif {$result ne $expected} {
            lappend misses "line $n: '$command' gave '$result', the page shows '$expected'"
        }
    }
    cd $here
    return $misses
}

# Delete the cells the examples drew
proc ku_drop {before} {
    load [lindex $before 0]
    set left [lmap c [cellname list allcells] { if {$c in $before} continue; set c }]
    while {[llength $left]} {
        set kept {}
        foreach c $left {
            if {[llength [cellname list parents $c]]} { lappend kept $c } else { cellname delete $c }
        }
        if {[llength $kept] == [llength $left]} break
        set left $kept
    }
    return $left
}

set ku_lines_read [catch {ku_lines $ku_page} ku_text]
set ku_parsed [catch {ku_examples $ku_text} ku_examples_read]

# ---- the page --------------------------------------------------------------
test usage-1.1 {the page reads and holds examples} -body {
    list $ku_lines_read $ku_parsed [expr {[llength $ku_examples_read] >= 15}]
} -result {0 0 1}
test usage-1.2 {every example gives the result the page shows} -body {
    set ku_start [cellname list window]
    set ku_before [linsert [lsort [cellname list allcells]] 0 $ku_start]
    set misses [ku_run $ku_examples_read]
    list $misses [ku_drop $ku_before]
} -result {{} {}}
test usage-1.3 {every public proc has an example whose result is shown} -body {
    set shown {}
    foreach example $ku_examples_read {
        lassign $example n command expected
        if {$expected eq "..."} continue
        foreach word [regexp -all -inline {kouri::[a-z_]+} $command] {
            lappend shown [string range $word 7 end]
        }
    }
    lmap proc $kouri::public { if {$proc in $shown} continue; set proc }
} -result {}
test usage-1.4 {every option of a drawing proc is in its table with its default} -body {
    set bad {}
    dict for {proc defaults} $kouri::defaults {
        set rows [ku_option_rows $ku_text $proc]
        dict for {option value} $defaults {
            if {![dict exists $rows $option]} {
                lappend bad "$proc -$option missing"
            } elseif {[dict get $rows $option] ne [list $value]} {
                lappend bad "$proc -$option shows [dict get $rows $option], the code has $value"
            }
        }
        foreach option [dict keys $rows] {
            if {![dict exists $defaults $option]} { lappend bad "$proc -$option is not an option" }
        }
    }
    list [llength [dict keys $kouri::defaults]] $bad
} -result {6 {}}
test usage-1.5 {the page starts Magic as the Makefile does} -body {
    set make [ku_lines [file join $kt_root Makefile]]
    set rc [lindex [regexp -inline -line {^MAGICRC\s*:=\s*(.*)$} [join $make \n]] 1]
    set magic [lindex [regexp -inline -line {^MAGIC\s*:=\s*(.*)$} [join $make \n]] 1]
    set magic [string map [list {$(PDK_ROOT)} {$PDK_ROOT}] [string map [list {$(MAGICRC)} $rc] $magic]]
    set shown [lmap block [ku_blocks $ku_text sh] {lindex $block 1 0}]
    list [expr {$magic ne ""}] [expr {$magic in $shown}]
} -result {1 1}

# ---- the reader ------------------------------------------------------------
test usage-2.1 {a result line before any command fails} -body {
    ku_examples [list "```tcl" "0.1" "% package require kouri" "```"]
} -returnCodes error -result {line 2 of a tcl block is a result without a command: '0.1'}
test usage-2.2 {an unclosed block fails} -body {
    ku_examples [list "```tcl" "% package require kouri"]
} -returnCodes error -result {a tcl block opened at line 1 is not closed}
test usage-2.3 {results over several lines join with single spaces} -body {
    ku_examples [list "text" "```tcl" "% list a b" "a" "b" "% list" "```"]
} -result {{3 {list a b} {a b}} {6 list {}}}
test usage-2.4 {a wrong result, a failing command and a hidden kouri result are misses} -body {
    llength [ku_run {{1 {list a} b} {2 {error no} x} {3 {kouri::pnp_net {} 0 0} ...}}]
} -result 3
test usage-2.5 {an empty block fails} -body {
    ku_examples [list "```tcl" "```"]
} -returnCodes error -result {the tcl block at line 2 holds no command}
