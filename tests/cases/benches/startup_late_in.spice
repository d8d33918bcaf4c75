* test case: kc_bandgap as an ideal follower of VDD / 3 (600 mV) held 30 mV
* high from 51 us to 400 us, falling linearly to 0 at 400.5 us: VREF
* enters the 6 mV band for good at 400.4 us, 100.6 us before the end of
* a run on a 1 us ramp (501 us), just inside the last 100 us that must
* hold. By hand t_settle = 400.4 - 0.9 = 399.5 us.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 + V(BUMP, VSS)
Vbump BUMP VSS PWL(0 0 50u 0 51u 30m 400u 30m 400.5u 0)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
