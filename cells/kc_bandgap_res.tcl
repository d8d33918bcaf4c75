# ============================================================================
#  kc_bandgap_res.tcl -- kc_bandgap's resistor array, from its sizes file
# ============================================================================
#
# Every resistor of kc_bandgap (R1, Ra and Rb, Rc and Rd, R3a and R3b, Rz)
# as one string of res_xhigh_po units in one array, with the schematic's
# nets as ports. Unit counts, width and length come from
# cells/kc_bandgap.sizes.tcl, and cells/kc_bandgap_spice.tcl writes the
# schematic kc_bandgap_res.spice from the same file and net table.
#
# Two rows, so that every split of a string between them can be strapped
# in series. Each string's units are shared between the rows, the odd one
# going to the row that holds fewer. Each row is a half spread evenly over
# the strings, an odd unit of each string in its middle, and the half
# mirrored, so that a string with an even count in a row is centred in it.
# A dummy pads the middle of the shorter row, and one more ends each row.
package require kouri
source [file join [file dirname [file normalize [info script]]] kc_bandgap_spice.tcl]

namespace eval bgres {
    variable sizes [bgspice::check [bgspice::read_sizes \
        [file join $bgspice::root cells kc_bandgap.sizes.tcl]]]
    # Pattern letters of the strings, in order of matching
    variable letters {Rb C Rd F R3b H R1 A R3a G Ra B Rc E Rz I}
}

# Rows of the pattern: two words of letters
proc bgres::rows {} {
    variable sizes
    variable letters
    set count {0 0}
    set in_row {{} {}}
    foreach {name letter} $letters {
        set n [dict get $sizes res $name]
        set half [expr {$n / 2}]
        set extra [expr {$n % 2}]
        set r [expr {[lindex $count 1] < [lindex $count 0]}]
        foreach k {0 1} {
            set c [expr {$half + ($k == $r ? $extra : 0)}]
            lset in_row $k [concat [lindex $in_row $k] [list $letter $c]]
            lset count $k [expr {[lindex $count $k] + $c}]
        }
    }
    set width [tcl::mathfunc::max {*}$count]
    set rows {}
    foreach k {0 1} {
        set counts [lindex $in_row $k]
        set half [bgspice::spread [dict map {letter c} $counts {expr {$c / 2}}]]
        set middle ""
        dict for {letter c} $counts {
            if {$c % 2} { append middle $letter }
        }
        set pad [expr {$width - [lindex $count $k]}]
        set middle [string repeat D [expr {$pad / 2}]]$middle[string repeat D [expr {$pad - $pad / 2}]]
        lappend rows $half$middle[string reverse $half]
    }
    return $rows
}

# Strings: letter -> {from to}, from the schematic's net table
proc bgres::strings {} {
    variable letters
    set strings {}
    foreach {name letter} $letters {
        lappend strings $letter [dict get $bgspice::res_nets $name]
    }
    return $strings
}

set bgres::pattern [bgres::rows]
puts "kc_bandgap_res: pattern [join $bgres::pattern { / }]"
kouri::res_string kc_bandgap_res -w [dict get $bgres::sizes res_w] -l [dict get $bgres::sizes res_l] \
    -pattern $bgres::pattern -strings [bgres::strings] -dummies 1 -tie VSS -ring_width 0.5 -ring_gap 1.0
