# kouri: Magic layout primitives for matched analog structures on SKY130.
#
# Conventions (architecture, section 3): dimensions are in um at the API,
# on the 5 nm grid; origin at the lower left; every port labelled on metal
# in the top cell; one substrate net. A primitive draws one structure into
# a new Magic cell and returns a dict of its terminals,
#   net -> list of {layer x1 y1 x2 y2}   (um),
# for the level above to route to. Arguments are checked before anything
# is drawn, and a call that fails part-way deletes the cell it made, so a
# bad call leaves no half-drawn cell.
#
# Runs inside Magic (magic -dnull -noconsole with the kit's sky130A.magicrc).

package require Tcl 8.6
package provide kouri 0.1

namespace eval kouri {
    variable dir [file dirname [file normalize [info script]]]
}

source [file join $kouri::dir grid.tcl]
source [file join $kouri::dir route.tcl]
source [file join $kouri::dir rings.tcl]
source [file join $kouri::dir pnp.tcl]
