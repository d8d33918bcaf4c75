* test case: mult= on a continuation line, spaced around '=' and in
* capitals.
.subckt with_mult A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2
+ L=1 MULT = 4
.ends with_mult
