* test case: a cell file that defines its own sky130_fd_pr__nfet_01v8,
* so that an allowed name would call an ideal element.
.subckt user D G S
XN1 D G S S sky130_fd_pr__nfet_01v8 W=1 L=1
.ends user

.subckt sky130_fd_pr__nfet_01v8 d g s b
XN2 d g s b sky130_fd_pr__pfet_01v8 W=1 L=1
.ends sky130_fd_pr__nfet_01v8
