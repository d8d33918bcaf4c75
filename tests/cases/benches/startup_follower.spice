* test case: kc_bandgap as an ideal follower of VDD / 3, so VREF enters
* the 1 % band of its 600 mV when VDD reaches 0.99 x 1.8 V, at 0.99 T of a
* ramp of T: t_settle = 0.09 T by hand, 0.09 us for 1 us and 90 us for
* 1 ms. The gate bus rises to 1.8 V at 1 us, holds to 3 us and falls
* linearly to 0.3 V at 9 us: on a 1 us ramp its highest value is 1.8 V,
* last at 3 us, 1.2 V below it 4.8 us later (7.8 us) and nine tenths of
* the way to its last 0.3 V 5.4 us later (8.4 us).
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Vbus  GATE_BUS VSS PWL(0 0 1u 1.8 3u 1.8 9u 0.3)
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Bref  VREF VSS V = V(VDD, VSS) / 3
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
