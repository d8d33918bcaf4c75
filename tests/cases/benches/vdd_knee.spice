* test case: kc_bandgap as a source whose VREF sags below a knee at VDD =
* 1.2 V by 0.15 V per V: VREF = 0.6 - 0.15 max(0, 1.2 - VDD). At 1.19 V it
* is 1.5 mV low and at 1.18 V 3.0 mV, so vdd_min_v = 1.19 V by hand (2 mV
* band, 10 mV steps).
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = 0.6 - 0.15*max(0, 1.2 - V(VDD,VSS))
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
