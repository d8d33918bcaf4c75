* kc_res_pair: two interdigitated strings of res_xhigh_po units, 1 : 2.
* String A is two units from A1 to A2, string B four units from B1 to B2,
* each unit 2.85 um wide and 14.6 um long (the bandgap's unit). The row
* B A B B A B has one dummy at each end, both its ends and its body at VSS,
* the substrate tie of the p-tap guard ring.
* Hand-written schematic: every unit is its own instance (no m, no mult),
* so that the kit's mismatch is drawn once per unit (design review B3).
* Pins of the kit's device: r0, r1, substrate.
.subckt kc_res_pair A1 A2 B1 B2 VSS
XRA_1 A1  A_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRA_2 A_1 A2  VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRB_1 B1  B_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRB_2 B_1 B_2 VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRB_3 B_2 B_3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRB_4 B_3 B2  VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
XRD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
.ends kc_res_pair
