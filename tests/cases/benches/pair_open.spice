* Stand-in for kc_nmos_diffpair in the pair bench's known cases: A2's drain is cut from X, so the whole tail flows in A1, the currents never cross and no figure is printed
.subckt kc_nmos_diffpair XD X TAP3 TAP4 TAIL VSS
MA1 XD TAP3 TAIL VSS standin w=10u l=1u
MA2 XO TAP4 TAIL VSS standin w=10u l=1u
.model standin nmos level=1 vto=0.4 kp=20u
.ends kc_nmos_diffpair
