* test case: a primitive resistor in place of a res_xhigh_po unit.
.subckt with_r A B VSS
XR1 A M VSS sky130_fd_pr__res_xhigh_po_1p41 l=7
R2 M B 10k
.ends with_r
