* Test input of checks/modelcheck.tcl: a cell that calls a subcircuit
* defined nowhere.
.subckt undefined VDD VSS
XU1 VDD VSS missing_cell
.ends undefined
