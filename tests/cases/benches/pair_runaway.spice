* Stand-in for kc_nmos_diffpair in the pair bench's known cases: exponential sources whose DC sweep leaves ngspice at points of no solution (currents near 1e81 A) with no error, so that a zero crossing of their difference is found where none is. Seen with ngspice 45 in its default mode
.subckt kc_nmos_diffpair XD X TAP3 TAP4 TAIL VSS
B1 XD TAIL I = 1e-7 * exp((v(TAP3, TAIL) - 0.4) / 0.035)
B2 X  TAIL I = 1e-7 * exp((v(TAP4, TAIL) - 0.4 - 2.02e-3) / 0.035)
.ends kc_nmos_diffpair
