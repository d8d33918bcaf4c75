* Stand-in for kc_res_pair in the res bench's known cases: string A 0.11 % high (22 Ohm more in its second unit), just past the 0.1 % row: +0.11 % by hand
.subckt kc_res_pair A1 A2 B1 B2 VSS
RA1 A1 A_1 10k
RA2 A_1 A2 10.022k
RB1 B1 B_1 10k
RB2 B_1 B_2 10k
RB3 B_2 B_3 10k
RB4 B_3 B2 10k
.ends kc_res_pair
