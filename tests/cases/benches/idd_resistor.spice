* test case: kc_bandgap as the 2:1 divider of vref_divider.spice (1.8 MOhm
* in all, 1 uA) and a 150 kOhm resistor from VDD to VSS (12 uA): at 1.8 V
* the supply gives 13 uA by hand. The PTAT source carries no current.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
Rload VDD VSS 150e3
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
