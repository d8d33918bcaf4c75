* Stand-in for kc_nmos_diffpair in the pair bench's known cases: alike square-law devices and a leak of 0.011 uA from TAIL, which the drain currents miss from the tail's 1 uA, just past the bench's 0.01 uA, so no figure
.subckt kc_nmos_diffpair XD X TAP3 TAP4 TAIL VSS
MA1 XD TAP3 TAIL VSS standin w=10u l=1u
MA2 X  TAP4 TAIL VSS standin w=10u l=1u
IL  TAIL VSS 0.011u
.model standin nmos level=1 vto=0.4 kp=20u
.ends kc_nmos_diffpair
