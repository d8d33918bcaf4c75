* test case: the 2:1 divider of vref_divider.spice with 398 pF across its
* lower resistor. With the bench's 1 pF load, 399 pF sit across
* Rtop || Rbot = 400 kOhm: a pole at 997.2 Hz, so VREF's gain from VDD at
* 1 kHz is 1/3 / sqrt(1 + (1000 / 997.2)^2), 12.564 dB by hand, against
* 9.542 dB at DC.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
Cbot  VREF VSS 398p
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
