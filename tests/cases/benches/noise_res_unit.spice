* test case: kc_bandgap as one kit res_xhigh_po unit (2.85 um by 14.6 um,
* the cell's own) from VREF to VSS, fed 57 uA by an ideal current source,
* so VREF sits near 0.6 V. The unit loads the corrected body, which the
* deck writer includes, and needs the kit's models. Its output noise is
* sqrt(4kTR), R = V(VREF) / 57 uA at the .op; the 1 pF load and the
* unit's own parasitic capacitance take some 4e-9 of it at 1 kHz. The
* inner X1 holds the guards' PTAT voltage, isolated from VREF.
.subckt kc_bandgap VDD VSS VREF
Ibias VSS VREF dc 57u
XRu_1 VREF VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=14.6
X1    VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
