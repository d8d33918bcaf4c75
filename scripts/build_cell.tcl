# Build one cell's layout from its script: run in Magic as
#   KOURI_CELL=NAME KOURI_OUT=build magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_cell.tcl
# It sources cells/NAME.tcl (which draws cell NAME with the kouri library)
# and writes build/mag/NAME.mag and build/gds/NAME.gds. Any error stops
# Magic with exit status 1 and the Tcl trace on stderr.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
if {[catch {
    set cell $env(KOURI_CELL)
    set out  $env(KOURI_OUT)
    file mkdir [file join $out mag] [file join $out gds]
    drc off
    source [file join $root cells $cell.tcl]
    if {[cellname list exists $cell] eq "0"} {
        error "cells/$cell.tcl did not draw a cell named $cell"
    }
    load $cell
    select top cell
    gds write [file join $out gds $cell.gds]
    # Last: 'save' to a path names the cell by that path from here on.
    save [file normalize [file join $out mag $cell]]
} err]} {
    puts stderr "build_cell: $::errorInfo"
    exit 1
}
exit 0
