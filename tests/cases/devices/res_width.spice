* test case: a res_xhigh_po width that is not one of the kit's five
* width subcircuits (the generic body, given w).
.subckt with_body A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=7
.ends with_body
