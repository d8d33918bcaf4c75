* test case: the knee of vdd_knee.spice with a narrow bump at VDD = 1.5 V
* (a triangle 10 mV wide at its foot) that puts VREF 1.9 mV low at the
* swept point 1.50 V alone, inside the 2 mV band, so vdd_min_v stays 1.19
* V by hand.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = 0.6 - 0.15*max(0, 1.2 - V(VDD,VSS))
+ - 0.0019*max(0, 1 - abs(V(VDD,VSS) - 1.5)/0.005)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
