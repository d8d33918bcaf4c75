* test case: the subcircuit that caller.spice calls.
.subckt shared_cell VDD VSS
XN1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends shared_cell
