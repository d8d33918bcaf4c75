# ============================================================================
#  kc_ptap_ring.tcl -- p-tap ring guarding an NMOS capacitor
# ============================================================================
#
# A showcase of kouri::ptap_ring. A closed p-tap ring (tap,
# p+ implant, li1, met1) 0.5 um wide around a 7 um x 6 um inner box,
# joined to VSS, guarding an NMOS capacitor (nfet_01v8, two fingers of
# W 2 um, L 1 um, from Magic's generator) whose drain, source and body are
# VSS and whose gate is G: the ring is the device's only body tie, so LVS
# shows that the ring reaches it. Schematic: cells/kc_ptap_ring.spice.
package require kouri
kouri::ptap_ring kc_ptap_ring {0.5 0.5 7.5 6.5} -width 0.5 -net VSS
# The ring's proc leaves the caller's edit cell as it was: open the new
# cell to draw the device and its port into it
load kc_ptap_ring
# The device with its origin at the inner box's centre. In the device's
# own coordinates (um) the generator draws the three source/drain met1
# strips at x -1.405..-1.175, -0.115..0.115, 1.175..1.405 from y -1.155 to
# 0.845, and the two gate contacts' met1 at x -1.125..-0.165 and
# 0.165..1.125, y 1.005..1.235.
set ox 4.0
set oy 3.5
kouri::device sky130_fd_pr__nfet_01v8 M1 $ox $oy w 2 l 1 nf 2 guard 0 topc 1 botc 0
# Drain and sources: a met1 bar across the strips' lower ends, down to the
# ring's bottom side.
kouri::rect m1 [expr {$ox - 1.405}] [expr {$oy - 1.505}] [expr {$ox + 1.405}] [expr {$oy - 1.155}]
kouri::rect m1 [expr {$ox - 0.5}] 0.25 [expr {$ox + 0.5}] [expr {$oy - 1.155}]
# Gate: a met1 bar over both gate contacts, labelled G.
kouri::rect m1 [expr {$ox - 1.125}] [expr {$oy + 1.005}] [expr {$ox + 1.125}] [expr {$oy + 1.235}]
kouri::label_port G m1 [expr {$ox - 1.125}] [expr {$oy + 1.005}] [expr {$ox + 1.125}] [expr {$oy + 1.235}]
