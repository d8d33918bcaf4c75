* test case: kc_bandgap as a divider of 2 MOhm over 1 MOhm with 29 pF at
* VREF, so VREF = VDD / 3 = 600 mV at the operating point, through
* 666.7 kOhm and 30 pF with the bench's 1 pF load: tau = 20 us. For a
* linear ramp of T to the final V, held after, VREF(t) = V (1 - (tau / T)
* (exp(T / tau) - 1) exp(-t / tau)) for t >= T, so VREF enters the 1 %
* band at tau ln(100 (tau / T) (exp(T / tau) - 1)) and t_settle is that
* less 0.9 T. By hand: T = 1 us, 92.6055 - 0.9 = 91.7055 us (tau ln 100
* = 92.1034 us, the ramp adding 0.5021 us and its crossing taking 0.9 us
* off); T = 1 ms, after the ramp's end, 1013.8629 - 900 = 113.8629 us.
* The gate bus sits at 0 V.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
Rbus  GATE_BUS VSS 1e6
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 2e6
Rbot  VREF VSS 1e6
Cref  VREF VSS 29p
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
