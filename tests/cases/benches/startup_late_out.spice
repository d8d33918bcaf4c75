* test case: kc_bandgap as an ideal follower of VDD / 3 (600 mV) held 30 mV
* high from 51 us to 401 us, falling linearly to 0 at 401.5 us: VREF
* enters the 6 mV band for good at 401.4 us, 99.6 us before the end of a
* run on a 1 us ramp (501 us), just short of the last 100 us that must
* hold. The run must void.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 + V(BUMP, VSS)
Vbump BUMP VSS PWL(0 0 50u 0 51u 30m 401u 30m 401.5u 0)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
