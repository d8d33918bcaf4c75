* test case: one instance with m=8 stands for eight units.
.subckt with_m A B VSS
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
.ends with_m
