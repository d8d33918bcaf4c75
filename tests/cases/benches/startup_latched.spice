* test case: kc_bandgap as an ideal follower of VDD / 3, 600 mV at the
* operating point (time 0), whose VREF in the transient is 0.9 VDD / 3:
* it settles 10 % low, at 540 mV, as a reference latched in a wrong state
* does, and never reaches its .op value. The run must void.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 * (time > 0 ? 0.9 : 1)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
