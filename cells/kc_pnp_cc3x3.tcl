# ============================================================================
#  kc_pnp_cc3x3.tcl -- 3 x 3 common-centroid PNP array, N = 8
# ============================================================================
#
# Units of pnp_05v5_W3p40L3p40: Q1 the centre unit on E1, Q2 the eight
# around it on E2, bases and collectors at VSS, inside a closed p-tap guard
# ring. E1 and E2 are labelled on the two spines left of the ring, VSS on
# the ring's bottom side. Schematic: cells/kc_pnp_cc3x3.spice.
package require kouri
kouri::pnp_array kc_pnp_cc3x3 -rows 3 -cols 3 -centre {1 1} \
    -nets {E1 E2} -centre_net E1 -tie VSS -ring_width 0.5 -ring_gap 0.6
