* Stand-in for kc_pmos_mirror in the mirror bench's known cases: current-controlled sources copy the reference 1 : 1 and 3 : 4, so both errors are 0
.subckt kc_pmos_mirror GATE_BUS N3 N4 N5 VDD
VS VDD A 0
R1 A N3 100k
RG GATE_BUS N3 1
F2 VDD N4 VS 1
F3 VDD N5 VS 0.75
.ends kc_pmos_mirror
