* Test input of checks/modelcheck.tcl, not a schematic: a behavioural
* source whose value, atanh of 1.8, is NaN. Every model bin passes, and
* the operating point comes out NaN.
.subckt nan_atanh VDD VSS
B1 N VSS V=atanh(V(VDD))
R1 N VSS 1k
.ends nan_atanh
