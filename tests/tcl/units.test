# Tests of checks/units.tcl: no device instance carries m= or mult=
# (design review B3), on the project's schematics and on test cases.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root checks units.tcl]
set cases [file join $kt_root tests cases]

test units-1.1 {no schematic under cells/ carries m= or mult=} -body {
    set files [lsort [glob [file join $kt_root cells *.spice]]]
    set bad {}
    foreach f $files {
        foreach b [units::scan $f] { lappend bad [file tail $f] $b }
    }
    list [expr {[llength $files] >= 3}] $bad
} -result {1 {}}
test units-1.2 {a clean case passes; mm= and wmult= are not m= or mult=} {
    units::scan [file join $cases units_clean.spice]
} {}
test units-1.3 {m=8 on one instance is caught} {
    units::scan [file join $cases units_m.spice]
} {{4 XQ2 m}}
test units-1.4 {MULT = 4 on a continuation line is caught at its instance} {
    units::scan [file join $cases units_mult_cont.spice]
} {{4 XM1 mult}}
test units-2.1 {a missing file fails} -body {
    units::scan [file join $cases no_such_file.spice]
} -returnCodes error -match glob -result {*can't read*}
test units-2.2 {a .subckt never closed fails} -body {
    units::scan [file join $cases units_open.spice]
} -returnCodes error -match glob -result {*never closed*}
test units-2.3 {an .ends with no .subckt fails} -body {
    units::scan [file join $cases units_stray_ends.spice]
} -returnCodes error -match glob -result {*.ends with no .subckt*}
test units-2.4 {a '+' line with nothing to continue fails} -body {
    units::scan [file join $cases units_stray_plus.spice]
} -returnCodes error -match glob -result {*nothing to continue*}
test units-2.5 {a file with no .subckt fails, even with m= in it} -body {
    units::scan [file join $cases units_nosubckt.spice]
} -returnCodes error -match glob -result {*no .subckt*}
test units-3.1 {the command exits 1 on an offender and 0 on a clean file} -body {
    set tcl [info nameofexecutable]
    set a [catch {exec tclsh [file join $kt_root checks units.tcl] [file join $cases units_m.spice]} r1 o1]
    set code1 [lindex [dict get $o1 -errorcode] end]
    set b [catch {exec tclsh [file join $kt_root checks units.tcl] [file join $cases units_clean.spice]}]
    list $a $code1 $b
} -result {1 1 0}
test units-3.2 {the command exits 2 on a garbled file} -body {
    catch {exec tclsh [file join $kt_root checks units.tcl] [file join $cases units_open.spice]} r o
    lindex [dict get $o -errorcode] end
} -result 2
