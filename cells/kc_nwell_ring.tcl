# ============================================================================
#  kc_nwell_ring.tcl -- n-well ring holding a PMOS capacitor
# ============================================================================
#
# A showcase of kouri::nwell_ring. A closed n-tap ring (tap,
# n+ implant, li1, met1) 0.5 um wide in n-well around a 7 um x 6 um inner
# box, the well filling the inner box, joined to VDD; it holds a PMOS
# capacitor (pfet_01v8, two fingers of W 2 um, L 1 um, from Magic's
# generator) whose drain, source and body are VDD and whose gate is G: the
# ring is the device's only well tie, so LVS shows that the ring reaches
# it. Schematic: cells/kc_nwell_ring.spice.
package require kouri
kouri::nwell_ring kc_nwell_ring {0.7 0.7 7.7 6.7} -width 0.5 -net VDD -fill 1
# The ring's proc leaves the caller's edit cell as it was: open the new
# cell to draw the device and its port into it
load kc_nwell_ring
# The device with its origin at the inner box's centre. In the device's
# own coordinates (um) the generator draws the three source/drain met1
# strips at x -1.405..-1.175, -0.115..0.115, 1.175..1.405 from y -1.18 to
# 0.82, and the two gate contacts' met1 at x -1.125..-0.165 and
# 0.165..1.125, y 1.025..1.255.
set ox 4.2
set oy 3.7
kouri::device sky130_fd_pr__pfet_01v8 M1 $ox $oy w 2 l 1 nf 2 guard 0 topc 1 botc 0
kouri::rect m1 [expr {$ox - 1.405}] [expr {$oy - 1.53}] [expr {$ox + 1.405}] [expr {$oy - 1.18}]
kouri::rect m1 [expr {$ox - 0.5}] 0.45 [expr {$ox + 0.5}] [expr {$oy - 1.18}]
kouri::rect m1 [expr {$ox - 1.125}] [expr {$oy + 1.025}] [expr {$ox + 1.125}] [expr {$oy + 1.255}]
kouri::label_port G m1 [expr {$ox - 1.125}] [expr {$oy + 1.025}] [expr {$ox + 1.125}] [expr {$oy + 1.255}]
