* test case: kc_bandgap as an ideal follower of VDD / 3 (600 mV) with a
* step of 30 mV added from 51 to 100 us, falling linearly to 0 at 101 us.
* VREF enters the 6 mV band at 0.99 us of a 1 us ramp, leaves it at
* 50.2 us and enters it again at 100.8 us, to stay. The figure reads the
* later entry, since the band must hold from the entry to the end of the
* run: t_settle = 100.8 - 0.9 = 99.9 us by hand.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 + V(BUMP, VSS)
Vbump BUMP VSS PWL(0 0 50u 0 51u 30m 100u 30m 101u 0)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
