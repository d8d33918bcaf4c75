* test case: an .include inside a cell pulls in text the check never
* reads.
.subckt with_include VDD VSS
.include other.spice
XN1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
.ends with_include
