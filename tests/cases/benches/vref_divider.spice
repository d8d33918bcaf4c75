* test case: kc_bandgap as an ideal divider, 1.8 V over 2:1 (1.2 MOhm over
* 600 kOhm), so VREF = 1.8 V / 3 = 600 mV by hand. The inner X1 holds a
* 53.8 mV source from N4 to E2, the PTAT voltage of a live core, for the
* guards.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
