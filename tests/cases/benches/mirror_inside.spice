* Stand-in for kc_pmos_mirror in the mirror bench's known cases: M3's copy 0.49 % low (0.75 x 0.9951), just inside the row
.subckt kc_pmos_mirror GATE_BUS N3 N4 N5 VDD
VS VDD A 0
R1 A N3 100k
RG GATE_BUS N3 1
F2 VDD N4 VS 1
F3 VDD N5 VS 0.746325
.ends kc_pmos_mirror
