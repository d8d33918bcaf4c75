# ============================================================================
#  kouri.tcl -- package kouri and the caller's Magic state
# ============================================================================

package require Tcl 8.6
package provide kouri 0.1

namespace eval kouri {
    variable dir [file dirname [file normalize [info script]]]
    # Procs of the public interface
    variable public {
        ptap_ring nwell_ring pnp_array res_string mim_cap mos_array
        new_cell device rect via_stack strap label_port
        terminal pnp_args pnp_net res_trail
    }
    namespace export {*}$public
    # Options of each public proc that takes them, with their defaults
    variable defaults {}
    # Nesting depth of guarded calls
    variable depth 0
}

# ---- the caller's state ----------------------------------------------------

# Cell list, window cell, units and box
proc kouri::state {} {
    set units [units]
    units internal
    set box [box values]
    units {*}$units
    return [dict create cells [lsort [cellname list allcells]] \
        window [cellname list window] units $units box $box]
}

# Window cell and box back
proc kouri::restore {state} {
    if {[cellname list window] ne [dict get $state window]} {
        load [dict get $state window]
    }
    # A fresh window has no box, and Magic cannot take one away: the box
    # goes to the caller's origin, off the cell the call drew last
    units internal
    if {[dict get $state box] eq ""} {
        box values 0 0 0 0
    } else {
        box values {*}[lmap v [dict get $state box] {string cat $v i}]
    }
    units {*}[dict get $state units]
}

# New cells deleted, parents first; returns those left
proc kouri::drop_new_cells {state} {
    set before [dict get $state cells]
    set left [lmap c [cellname list allcells] {
        if {$c in $before} continue
        set c
    }]
    while {[llength $left]} {
        set kept {}
        foreach c $left {
            if {[llength [cellname list parents $c]]} {
                lappend kept $c
            } else {
                cellname delete $c
            }
        }
        if {[llength $kept] == [llength $left]} break
        set left $kept
    }
    return $left
}

# Run body in the caller's frame as public proc 'name'. The outermost
# call keeps Magic's state and restores the window cell and box on every
# exit; on an error it also deletes the cells the call made and names
# the proc in the message. Bodies end on their value and never 'return'.
proc kouri::guard {name body} {
    variable depth
    if {$depth > 0} {
        return [uplevel 1 $body]
    }
    set state [kouri::state]
    incr depth
    set code [catch {uplevel 1 $body} result options]
    incr depth -1
    kouri::restore $state
    if {$code == 1} {
        set left [kouri::drop_new_cells $state]
        set result [kouri::prefix $name $result]
        if {[llength $left]} {
            append result " (cells left behind: [join $left {, }])"
        }
    }
    return -options $options $result
}

# Refuse to change the edit cell while it is a subcell opened in place
# with Magic's 'edit': 'load' would close it, and Magic's Tcl interface
# has no command that names it. Seen only when the subcell's transform
# moves the box; an untransformed subcell opened in place goes unseen.
proc kouri::edit_in_place_check {} {
    if {[box values] eq "" || [box values -edit] eq ""} {
        box values 0 0 0 0
    }
    if {[box values] ne [box values -edit]} {
        kouri::refuse "the edit cell is a subcell opened in place with Magic's 'edit', which\
            this call would close and Magic cannot name to reopen (load the cell to draw in first)"
    }
}

source [file join $kouri::dir grid.tcl]
source [file join $kouri::dir route.tcl]
source [file join $kouri::dir rings.tcl]
source [file join $kouri::dir pnp.tcl]
source [file join $kouri::dir pnp_draw.tcl]
source [file join $kouri::dir res_string.tcl]
source [file join $kouri::dir mim_cap.tcl]
source [file join $kouri::dir mos_array.tcl]
