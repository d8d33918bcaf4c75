* Stand-in for kc_res_pair in the res bench's known cases: string B cut between its second and third units
.subckt kc_res_pair A1 A2 B1 B2 VSS
RA1 A1 A_1 10k
RA2 A_1 A2 10k
RB1 B1 B_1 10k
RB2 B_1 B_2 10k
RB3 B_3 B_4 10k
RB4 B_4 B2 10k
.ends kc_res_pair
