# ============================================================================
#  kc_nmos_diffpair.tcl -- kc_bandgap's OTA input pair A1, A2
# ============================================================================
#
# A1 (drain XD, gate TAP3) and A2 (drain X, gate TAP4) of kc_bandgap, the
# sources on TAIL and the bodies on VSS, as two rows of nfet_01v8 units.
# Unit counts and sizes come from cells/kc_bandgap.sizes.tcl, and
# cells/kc_bandgap_spice.tcl writes the schematic kc_nmos_diffpair.spice
# from the same file.
#
# Five units a device cannot split evenly over two rows, so no pattern
# puts a device's centroid at the array's centre along y. Both devices
# take three units in the lower row and two in the upper, and share one
# centroid two fifths of the row pitch above the lower row's centre, a
# tenth of the pitch below the array's. A linear gradient along either
# axis then moves A1 and A2 alike. Along x each row holds seven columns
# with the shared centroid on the middle one:
#
#   upper   D A B D B A D    A at 1, 5   B at 2, 4
#   lower   B A A D B B A    A at 1, 2, 6   B at 0, 4, 5
#
# The lower row is the upper row's mirror with A and B exchanged, so each
# device's columns sum to 15 (mean 3, the middle). Dummies inside the rows
# (D, every terminal on VSS) fill the odd slots, one dummy ends each row
# on either side, and a closed p-tap ring on VSS surrounds the array.
package require kouri
source [file join [file dirname [file normalize [info script]]] kc_bandgap_spice.tcl]

namespace eval bgpair {
    variable sizes [bgspice::check [bgspice::read_sizes \
        [file join $bgspice::root cells kc_bandgap.sizes.tcl]]]
    # Letter and nets {drain gate source} of each device
    variable devices {
        A1 {A {XD TAP3 TAIL}}
        A2 {B {X  TAP4 TAIL}}
    }
    # Rows, lowest first, without the end dummies
    variable pattern {BAADBBA DABDBAD}
}

# The pattern holds each device's unit count from the sizes file
proc bgpair::counts {} {
    variable sizes
    variable devices
    variable pattern
    dict for {name d} $devices {
        set letter [lindex $d 0]
        set n [lindex [dict get $sizes mos $name] 3]
        set drawn [regexp -all $letter [join $pattern ""]]
        if {$drawn != $n} {
            error "kc_nmos_diffpair: the pattern draws $drawn units of $name, the sizes file gives $n"
        }
    }
}

set bgpair::spec [dict get $bgpair::sizes mos A1]
if {[lrange [dict get $bgpair::sizes mos A2] 0 2] ne [lrange $bgpair::spec 0 2]} {
    error "kc_nmos_diffpair: A2 differs from A1 in type, w or l, so it cannot share A1's unit"
}
bgpair::counts
lassign $bgpair::spec type w l
puts "kc_nmos_diffpair: pattern $bgpair::pattern"
kouri::mos_array kc_nmos_diffpair -type nfet -w $w -l $l -pattern $bgpair::pattern \
    -devices [concat {*}[dict values $bgpair::devices]] -sizes [bgspice::adjusted $bgpair::sizes $bgpair::devices] \
    -dummies 1 -tie VSS -ring_width 0.5 -ring_gap 1.0
