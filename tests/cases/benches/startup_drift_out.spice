* test case: kc_bandgap as an ideal follower of VDD / 3 (600 mV) that
* settles at 0.99 us of a 1 us ramp and then drifts from 300 us on by
* 30 mV in 201 us, out of the 6 mV band from 340.2 us to the run's end at
* 501 us. The run must void.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 + V(BUMP, VSS)
Vbump BUMP VSS PWL(0 0 300u 0 501u 30m)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
