* Test input of checks/modelcheck.tcl: one pfet_01v8, W 0.42 um, L 20 um,
* gate and drain at VSS (on, 1.8 V across it). At ss its bin has Pclm
* below zero, which BSIM4's parameter check calls fatal.
.subckt pfet_w0p42_l20 VDD VSS
XM1 VSS VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
.ends pfet_w0p42_l20
