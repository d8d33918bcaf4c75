* test case: kc_bandgap with VREF held at 0.6 V by an ideal voltage
* source, so its gain from VDD is 0: the rejection reads the bench's cap.
* The inner X1 holds the guards' PTAT voltage.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
