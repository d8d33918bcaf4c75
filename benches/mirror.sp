* mirror: output currents of kc_pmos_mirror against its unit counts
*
* Figures, in %: mirror.ratio_err_pct, the larger of |I(N4) / I(N3) - 1|
* and |I(N5) / I(N3) / 0.75 - 1|, and m2_dev_pct and m3_dev_pct, the two
* with their signs. M1 (N3) takes the reference, 4 uA, near kc_bandgap's
* leg current, with its drain on the gate bus. M2 (four units, as M1) and
* M3 (three units) are held by E2 and E3 at the reference's drain voltage,
* and V2 and V3 read their currents. The nominal ratios 1 and 0.75 are the
* unit counts of cells/kc_bandgap.sizes.tcl. An open output reads 100 %.
* The sweep of I1 from 3.6 to 4.4 uA gives .meas a dc analysis, and each
* current is read at 4 uA. Models, temperature and the cell come from
* signoff.
VDD vdd 0 {vdd}
XDUT n3 n3 n4 n5 vdd kc_pmos_mirror
I1 n3 0 dc 4u
V2 n4 h4 0
E2 h4 0 n3 0 1
V3 n5 h5 0
E3 h5 0 n3 0 1
.dc I1 3.6u 4.4u 0.4u
.meas dc i2 find i(V2) at=4u
.meas dc i3 find i(V3) at=4u
.meas dc m2_dev_pct param='(i2 / 4u - 1) * 100'
.meas dc m3_dev_pct param='(i3 / 4u / 0.75 - 1) * 100'
.meas dc ratio_err_pct param='max(abs(m2_dev_pct), abs(m3_dev_pct))'
.end
