* Stand-in for kc_pmos_mirror in the mirror bench's known cases: M2's output open but for 1 GOhm to VDD, some 100 % low
.subckt kc_pmos_mirror GATE_BUS N3 N4 N5 VDD
VS VDD A 0
R1 A N3 100k
RG GATE_BUS N3 1
R2 N4 VDD 1G
F3 VDD N5 VS 0.75
.ends kc_pmos_mirror
