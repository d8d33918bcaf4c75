* Stand-in for kc_res_pair in the res bench's known cases: the strings swapped in sense, A four units and B two, so R(A) / R(B) is 2: +300 % by hand
.subckt kc_res_pair A1 A2 B1 B2 VSS
RA1 A1 A_1 10k
RA2 A_1 A_2 10k
RA3 A_2 A_3 10k
RA4 A_3 A2 10k
RB1 B1 B_1 10k
RB2 B_1 B2 10k
.ends kc_res_pair
