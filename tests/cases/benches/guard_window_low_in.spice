* test case: kc_bandgap as ideal sources, guard edge: VREF = 0.401 V, just
* inside the window's lower limit, 0.4 V.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vref  VREF VSS dc 0.401
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
