* test case: kc_bandgap as an ideal follower of VDD / 3 (600 mV) that
* creeps up from 201 us by 4.425 mV at the end of a run on a 1 us ramp
* (501 us), 1.475 mV of it in the last 100 us. Carried on 100 us past the
* end the line reaches 5.9 mV, inside the 6 mV band, so the figure reads
* the first entry: t_settle = 0.09 us by hand.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3 + V(BUMP, VSS)
Vbump BUMP VSS PWL(0 0 201u 0 501u 4.425m)
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
