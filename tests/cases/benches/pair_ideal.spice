* Stand-in for kc_nmos_diffpair in the pair bench's known cases: two alike devices, so the offset is 0
* Square-law devices alike but for their thresholds: equal currents need
* equal overdrives, so the offset is VTO(A2) - VTO(A1) exactly.
.subckt kc_nmos_diffpair XD X TAP3 TAP4 TAIL VSS
MA1 XD TAP3 TAIL VSS standin_a1 w=10u l=1u
MA2 X  TAP4 TAIL VSS standin_a2 w=10u l=1u
.model standin_a1 nmos level=1 vto=0.4 kp=20u
.model standin_a2 nmos level=1 vto=0.4 kp=20u
.ends kc_nmos_diffpair
