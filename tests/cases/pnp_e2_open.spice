* test case: the ideal stand-in with nothing on E2 (the eight units'
* emitters cut from their pin): E2 takes no current, so the run must be
* void.
.model qideal pnp is=1e-16 bf=100 nf=1
.subckt kc_pnp_cc3x3 E1 E2 VSS
Q1 VSS VSS E1 qideal
Q2 VSS VSS cut qideal
Q3 VSS VSS cut qideal
Q4 VSS VSS cut qideal
Q5 VSS VSS cut qideal
Q6 VSS VSS cut qideal
Q7 VSS VSS cut qideal
Q8 VSS VSS cut qideal
Q9 VSS VSS cut qideal
.ends kc_pnp_cc3x3
