* test case: calls shared_cell, which only shared.spice defines. Passes
* when both files are given, fails alone.
.subckt caller VDD VSS
X1 VDD VSS shared_cell
.ends caller
