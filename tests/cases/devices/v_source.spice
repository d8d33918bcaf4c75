* test case: an ideal voltage source inside a cell.
.subckt with_v VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Vbias A VSS 0.6
.ends with_v
