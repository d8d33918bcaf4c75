* test case: a behavioural source inside a cell, its expression on a
* continuation line.
.subckt with_b VDD VSS
XN1 A A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
B1 B VSS
+ V = v(A) * 2
.ends with_b
