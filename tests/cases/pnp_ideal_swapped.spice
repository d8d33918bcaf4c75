* test case: the ideal stand-in with the emitters swapped (one unit on
* E2, eight on E1): VEB1 - VEB2 = -kT/q ln 8 = -53.785 mV at 27 C.
.model qideal pnp is=1e-16 bf=100 nf=1
.subckt kc_pnp_cc3x3 E1 E2 VSS
Q1 VSS VSS E2 qideal
Q2 VSS VSS E1 qideal
Q3 VSS VSS E1 qideal
Q4 VSS VSS E1 qideal
Q5 VSS VSS E1 qideal
Q6 VSS VSS E1 qideal
Q7 VSS VSS E1 qideal
Q8 VSS VSS E1 qideal
Q9 VSS VSS E1 qideal
.ends kc_pnp_cc3x3
