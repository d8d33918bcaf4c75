* pair: input offset of kc_nmos_diffpair, the drains held equal
*
* Figure, in mV: pair.offset_mv, V(TAP4) - V(TAP3) where A1's drain
* current equals A2's, both drains held at one voltage. The tail sinks
* 1 uA, near kc_bandgap's I_T, so each device carries about 0.5 uA. TAP3
* sits at 0.67 V, near kc_bandgap's taps at tt and 27 C. V1 and V2 hold XD
* and X at 0.9 V and read the drain currents. Bd gives their difference
* in uA as a voltage, and Bg the gate difference. VD sweeps TAP4 from
* 20 mV below TAP3 to 20 mV above it in 0.05 mV steps, and the offset is
* read where the difference crosses zero. An offset beyond 20 mV, or an
* open drain, gives no crossing: the measure fails and no figure is
* printed. ngspice can leave a sweep point far from any solution without
* an error (currents of 1e81 A were seen with exponential sources), and
* a sign change there reads as a crossing. The drain currents must then
* add up to the tail's 1 uA within 0.01 uA at every point (tail_err, in
* uA), or the division by zero voids the figure. The cell draws nothing
* from VDD, which is kept for signoff's supply alone. Models, temperature,
* seed and the cell come from signoff.
VDD vdd 0 {vdd}
XDUT xd x tap3 tap4 tail 0 kc_nmos_diffpair
VCM tap3 0 0.67
VD  tap4 tap3 0
I1  tail 0 1u
V1  xd 0 0.9
V2  x 0 0.9
Bd  d 0 V = (i(V1) - i(V2)) * 1e6
Bg  g 0 V = v(tap4) - v(tap3)
.dc VD -20m 20m 0.05m
.meas dc offset find v(g) when v(d)=0
.meas dc tail_err max par('abs(i(V1) + i(V2) + 1u) * 1e6')
.meas dc offset_mv param='tail_err < 0.01 ? offset * 1000 : 1 / 0'
.end
