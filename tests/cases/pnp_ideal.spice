* test case: a stand-in for kc_pnp_cc3x3 of nine ideal, equal PNPs (level
* 1, nf = 1, no recombination current), Q1 one unit on E1 and Q2 eight on
* E2. At equal emitter currents VEB1 - VEB2 = kT/q ln 8: 53.785 mV at
* 27 C (T = 300.15 K), by hand.
.model qideal pnp is=1e-16 bf=100 nf=1
.subckt kc_pnp_cc3x3 E1 E2 VSS
Q1 VSS VSS E1 qideal
Q2 VSS VSS E2 qideal
Q3 VSS VSS E2 qideal
Q4 VSS VSS E2 qideal
Q5 VSS VSS E2 qideal
Q6 VSS VSS E2 qideal
Q7 VSS VSS E2 qideal
Q8 VSS VSS E2 qideal
Q9 VSS VSS E2 qideal
.ends kc_pnp_cc3x3
