* test case (garbled): an X line with no subcircuit name.
.subckt bare VDD VSS
X1
.ends bare
