* test case: loop_offset_follower.spice with the gate of XA1_2 at TAP4,
* so the forced offset cannot be placed between TAP3 and A1: the rewrite
* must fail.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open
.ends kc_bandgap
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
Vtap     TAP3      VSS       dc 0.6
Vtap4    TAP4      VSS       dc 0.6
XA1_1    VREF      TAP3      VSS       VSS       ideal_unit
XA1_2    VREF      TAP4      VSS       VSS       ideal_unit
Rload    VREF      VSS       500k
Vptat    N4        E2        dc 50m
Re       E2        VSS       1e6
Rbus     GATE_BUS  VSS       1e6
.ends kc_bandgap_open
.subckt ideal_unit D G S B
Gu B D G B 1u
.ends ideal_unit
