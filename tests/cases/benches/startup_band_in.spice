* test case: kc_bandgap as an ideal follower of VDD / 3, 600 mV at the
* operating point (time 0), whose VREF in the transient is 0.991 VDD / 3:
* it settles 5.4 mV low, inside the band of 6 mV, which it enters when VDD
* reaches 0.99 / 0.991 x 1.8 V. By hand t_settle = (0.99 / 0.991 - 0.9) T,
* 0.098991 us for a 1 us ramp.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 * (time > 0 ? 0.991 : 1)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
