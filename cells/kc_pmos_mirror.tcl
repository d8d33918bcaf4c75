# ============================================================================
#  kc_pmos_mirror.tcl -- kc_bandgap's PMOS mirror M1, M2, M3, common-centroid
# ============================================================================
#
# M1 (drain N3), M2 (drain N4) and M3 (drain N5) of kc_bandgap, gates on
# GATE_BUS and sources on VDD, as one row of pfet_01v8 units. Unit counts,
# sizes and hand adjustments come from cells/kc_bandgap.sizes.tcl, and
# cells/kc_bandgap_spice.tcl writes the schematic kc_pmos_mirror.spice
# from the same file. MB and MS5 are other widths and model bins, so
# kc_bandgap draws them beside this array.
#
# The row is a palindrome: half of each device's units spread evenly over
# the left half, the odd units in the middle, the half mirrored. Every
# device then has its centroid at the row's centre. One dummy ends the
# row on each side, every terminal on VDD, and a closed n-well ring on
# VDD surrounds the array.
package require kouri
source [file join [file dirname [file normalize [info script]]] kc_bandgap_spice.tcl]

namespace eval bgmirror {
    variable sizes [bgspice::check [bgspice::read_sizes \
        [file join $bgspice::root cells kc_bandgap.sizes.tcl]]]
    # Letter and nets {drain gate source} of each device
    variable devices {
        M1 {A {N3 GATE_BUS VDD}}
        M2 {B {N4 GATE_BUS VDD}}
        M3 {C {N5 GATE_BUS VDD}}
    }
}

# One row: each device's half spread evenly, odd units in the middle
proc bgmirror::row {} {
    variable sizes
    variable devices
    set half {}
    set middle ""
    dict for {name d} $devices {
        set n [lindex [dict get $sizes mos $name] 3]
        dict set half [lindex $d 0] [expr {$n / 2}]
        if {$n % 2} { append middle [lindex $d 0] }
    }
    set left [bgspice::spread $half]
    return $left$middle[string reverse $left]
}

set bgmirror::spec [dict get $bgmirror::sizes mos M1]
foreach name {M2 M3} {
    if {[lrange [dict get $bgmirror::sizes mos $name] 0 2] ne [lrange $bgmirror::spec 0 2]} {
        error "kc_pmos_mirror: $name differs from M1 in type, w or l, so it cannot share M1's unit"
    }
}
lassign $bgmirror::spec type w l
set bgmirror::pattern [bgmirror::row]
puts "kc_pmos_mirror: pattern $bgmirror::pattern"
kouri::mos_array kc_pmos_mirror -type pfet -w $w -l $l -pattern [list $bgmirror::pattern] \
    -devices [concat {*}[dict values $bgmirror::devices]] -sizes [bgspice::adjusted $bgmirror::sizes $bgmirror::devices] \
    -dummies 1 -tie VDD -ring_width 0.5 -ring_gap 1.0
