* test case: kc_bandgap as ideal sources alone: VREF held at 0.6 V by a
* voltage source, so no generator reaches it and its output noise is 0.
* The inner X1 holds the guards' PTAT voltage; Re's noise stays there.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
