* Test input of checks/modelcheck.tcl: garbled, a continuation line with
* nothing before it.
+ W=1 L=1
.subckt open VDD VSS
XM1 VSS VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
.ends open
