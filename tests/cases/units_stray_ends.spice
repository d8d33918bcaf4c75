* test case (garbled): an .ends with no .subckt.
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
