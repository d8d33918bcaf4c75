# ============================================================================
#  kc_mim.tcl -- Cc of kc_bandgap, a cap_mim_m3_1 array
# ============================================================================
#
# Cc's entry of cells/kc_bandgap.sizes.tcl, {w l units}, read and checked
# by the schematic's own writer (cells/kc_bandgap_spice.tcl), which also
# writes cells/kc_mim.spice from it. The units form the array nearest a
# square whose rows are at least its columns, so that the buses run along
# the shorter side.
#
# The top plates are CZ, the node between Rz and Cc, and the bottom plates
# OTA_OUT, which the OTA's second stage drives. The bottom plate faces the
# substrate and the shield, so its parasitic lands on the driven node. A
# metal2 shield at VSS under the whole array keeps other wiring from
# coupling to OTA_OUT from below; it adds to the gate bus's capacitance
# in kc_bandgap (bench mim states how much).
package require kouri
source [file join [file dirname [file normalize [info script]]] kc_bandgap_spice.tcl]

set sizes [bgspice::check [bgspice::read_sizes \
    [file join [file dirname [file normalize [info script]]] kc_bandgap.sizes.tcl]]]
lassign [dict get $sizes mim Cc] w l units

# Rows and columns
set cols 1
for {set c 1} {$c * $c <= $units} {incr c} {
    if {$units % $c == 0} {
        set cols $c
    }
}
set rows [expr {$units / $cols}]

kouri::mim_cap kc_mim -rows $rows -cols $cols -w $w -l $l -gap 1.2 \
    -nets {CZ OTA_OUT} -tie VSS -shield m2 -ring_width 0.5 -ring_gap 1
