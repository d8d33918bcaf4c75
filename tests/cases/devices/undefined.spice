* test case: an X instance calling a subcircuit that no file defines.
.subckt with_undefined VDD VSS
XN1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XU1 VDD VSS missing_cell
.ends with_undefined
