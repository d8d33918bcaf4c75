* test case: a voltage-controlled voltage source inside a cell.
.subckt with_e VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
E1 B VSS A VSS 2
.ends with_e
