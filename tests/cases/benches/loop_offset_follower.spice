* test case: kc_bandgap around a kc_bandgap_open whose two A1 units are
* ideal transconductors of 1 uS from their gates into VREF, loaded by
* 500 kOhm, so VREF follows A1's gate: 600 mV with TAP3 at 0.6 V, and
* 605 mV under a forced offset of +5 mV. No other device is named XA1_.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open
.ends kc_bandgap
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
Vtap     TAP3      VSS       dc 0.6
XA1_1    VREF      TAP3      VSS       VSS       ideal_unit
XA1_2    VREF      tap3      VSS       VSS       ideal_unit
XA2_1    VSS       TAP3      VSS       VSS       ideal_unit
Rload    VREF      VSS       500k
Vptat    N4        E2        dc 50m
Re       E2        VSS       1e6
Rbus     GATE_BUS  VSS       1e6
.ends kc_bandgap_open
.subckt ideal_unit D G S B
Gu B D G B 1u
.ends ideal_unit
