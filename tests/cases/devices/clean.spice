* test case: every allowed kit device once, names in mixed case, a local
* subcircuit called before its definition, parameters in braces and on a
* continuation line, an inline comment. Must pass.
.subckt clean VDD VSS OUT
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XP1 OUT IN VDD VDD SKY130_FD_PR__PFET_01V8 W = 4
+ L = {0.5 * 2}
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 E A VSS sky130_fd_pr__res_xhigh_po_0p35 l=7 ; a short unit
XR2 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=7
XR3 B C VSS sky130_fd_pr__res_xhigh_po_1p41 l=7
XR4 C D VSS sky130_fd_pr__res_xhigh_po_2p85 l=7
XR5 D IN VSS sky130_fd_pr__res_xhigh_po_5p73 l=7
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL1 VDD VSS OUT Local_Pair
.ends clean

.subckt local_pair VDD VSS OUT
XN2 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends local_pair
