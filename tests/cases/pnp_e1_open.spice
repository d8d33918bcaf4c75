* test case: the ideal stand-in with nothing on E1 (the centre unit's
* emitter cut from its pin): E1 takes no current, so the run must be void.
.model qideal pnp is=1e-16 bf=100 nf=1
.subckt kc_pnp_cc3x3 E1 E2 VSS
Q1 VSS VSS cut qideal
Q2 VSS VSS E2 qideal
Q3 VSS VSS E2 qideal
Q4 VSS VSS E2 qideal
Q5 VSS VSS E2 qideal
Q6 VSS VSS E2 qideal
Q7 VSS VSS E2 qideal
Q8 VSS VSS E2 qideal
Q9 VSS VSS E2 qideal
.ends kc_pnp_cc3x3
