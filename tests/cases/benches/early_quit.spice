* test case: the divider of vref_divider.spice with a control script of
* its own that quits ngspice before the bench's analysis runs, so the
* deck never finishes and writes no table; the bench must void.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
.control
quit
.endc
