* test case (garbled): a .subckt that is never closed.
.subckt open A VSS
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
