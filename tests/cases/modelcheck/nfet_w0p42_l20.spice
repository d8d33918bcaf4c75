* Test input of checks/modelcheck.tcl: one nfet_01v8, W 0.42 um, L 20 um,
* gate and drain at VDD (above threshold). At ss its bin has Pclm below
* zero; with the check off the same device gives NaN at a low drain
* voltage.
.subckt nfet_w0p42_l20 VDD VSS
XM1 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
.ends nfet_w0p42_l20
