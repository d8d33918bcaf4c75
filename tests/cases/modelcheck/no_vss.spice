* Test input of checks/modelcheck.tcl: a cell with no VSS port.
.subckt no_vss VDD GND
XM1 GND GND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
.ends no_vss
