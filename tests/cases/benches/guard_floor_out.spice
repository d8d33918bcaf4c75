* test case: kc_bandgap as ideal sources, guard edge: VREF = 600 mV and a
* PTAT voltage just below the current floor, 20 mV.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 19.9m
Re    E2 VSS 1e6
.ends ideal_core
