* test case: every unit its own instance; 'mm=' and 'wmult=' are other
* parameters and must not be read as m= or mult=.
.subckt clean A B VSS
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 mm=1 wmult=1
.ends clean
