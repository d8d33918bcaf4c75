* Stand-in for kc_nmos_diffpair in the pair bench's known cases: alike square-law devices and a leak of 0.011 uA from TAIL over the first 5 mV of the sweep alone, far from the crossing at 0, so no figure
.subckt kc_nmos_diffpair XD X TAP3 TAP4 TAIL VSS
MA1 XD TAP3 TAIL VSS standin w=10u l=1u
MA2 X  TAP4 TAIL VSS standin w=10u l=1u
BL  TAIL VSS I = (v(TAP4, TAP3) < -0.015) ? 0.011u : 0
.model standin nmos level=1 vto=0.4 kp=20u
.ends kc_nmos_diffpair
