* Stand-in for kc_res_pair in the res bench's known cases: ideal resistors, A two and B four units of 10 kOhm, so R(A) / R(B) is 0.5 exactly
.subckt kc_res_pair A1 A2 B1 B2 VSS
RA1 A1 A_1 10k
RA2 A_1 A2 10k
RB1 B1 B_1 10k
RB2 B_1 B_2 10k
RB3 B_2 B_3 10k
RB4 B_3 B2 10k
RD1 VSS VSS 10k
.ends kc_res_pair
