* res: R(A) / R(B) of kc_res_pair against its count ratio, 1 uA through each
*
* Figures, in %: res.ratio_err_pct = |R(A) / R(B) / 0.5 - 1| and
* res.ratio_dev_pct, the same with its sign. String A is two units and
* string B four, so the nominal ratio is 2 / 4 = 0.5. Each string is fed
* 1 uA from its own current source into A1 and B1, with A2, B2 and VSS at
* ground; R is the voltage at the fed end over 1 uA, and the 1 uA cancels
* in the ratio. An open string leaves its node to the source alone: ngspice
* then falls back on a transient operating point that puts the node some
* hundreds of kV up, and the error reads 100 % or more. Vx sweeps both
* sources from 0.9 to 1.1 uA, and each voltage is read at 1 uA.
* Models, temperature (27 C at every corner) and the cell come from
* signoff.
XDUT a1 0 b1 0 0 kc_res_pair
Vx x 0 dc 1
G1 0 a1 x 0 1u
G2 0 b1 x 0 1u
.dc Vx 0.9 1.1 0.1
.meas dc va find v(a1) at=1
.meas dc vb find v(b1) at=1
.meas dc ratio_dev_pct param='(va / vb / 0.5 - 1) * 100'
.meas dc ratio_err_pct param='abs(ratio_dev_pct)'
.end
