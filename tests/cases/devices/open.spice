* test case (garbled): a .subckt that is never closed, with a source
* that must not be reported as the only finding.
.subckt open VDD VSS
XN1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
V1 VDD VSS 1.8
