* test case (garbled): an .ends with no .subckt.
XN1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
