* Stand-in for kc_pmos_mirror in the mirror bench's known cases: M2 and M3 exchanged: M2 reads -25 % and M3 +33.33 %
.subckt kc_pmos_mirror GATE_BUS N3 N4 N5 VDD
VS VDD A 0
R1 A N3 100k
RG GATE_BUS N3 1
F2 VDD N4 VS 0.75
F3 VDD N5 VS 1
.ends kc_pmos_mirror
