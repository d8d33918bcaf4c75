# ============================================================================
#  kc_res_pair.tcl -- two interdigitated res_xhigh_po strings, 1 : 2
# ============================================================================
#
# String A, two units from A1 to A2, and string B, four units from B1 to
# B2, of the bandgap's unit (xhigh_po 2.85 um wide, 14.6 um long) in one
# row B A B B A B, whose strings share the row's centre. One dummy at each
# row end, both its ends on VSS, and a closed p-tap guard ring on VSS.
# Schematic: cells/kc_res_pair.spice.
package require kouri
kouri::res_string kc_res_pair -w 2.85 -l 14.6 -pattern {BABBAB} \
    -strings {A {A1 A2} B {B1 B2}} -dummies 1 -tie VSS -ring_width 0.5 -ring_gap 1.0
