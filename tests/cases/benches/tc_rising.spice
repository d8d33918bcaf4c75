* test case: kc_bandgap as 6 uA into 100 kOhm with tc1 = 1e-3, tc2 = 0
* (about 27 C), so VREF = 0.6 V (1 + tc1 (T - 27) + tc2 (T - 27)^2) rises
* linearly over 0 to 100 C. The tests hold tc_ppm to the box method worked
* by hand on the 21 points of this curve.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Iref  VDD VREF dc 6u
Rref  VREF VSS 100e3 tc1=1e-3 tc2=0
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
