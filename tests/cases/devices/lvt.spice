* test case: a kit device that is not allowed (nfet_01v8_lvt), named
* like an allowed one.
.subckt with_lvt D G S
XN1 D G S S sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends with_lvt
