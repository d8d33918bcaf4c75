* test case (garbled): no .subckt at all, so nothing was read.
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4
