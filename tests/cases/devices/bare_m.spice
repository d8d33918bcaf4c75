* test case: a MOSFET called by its model card, not by the kit's
* subcircuit.
.subckt with_m D G S
M1 D G S S sky130_fd_pr__nfet_01v8__model W=1 L=1
.ends with_m
