* test case: kc_bandgap around a kc_bandgap_open whose two A1 units are
* ideal transconductors of 1 mS x VDD / 1.8 V from their gates into VREF,
* loaded by 500 Ohm, with TAP3 = VDD / 3. So VREF = (TAP3 + offset) x
* VDD / 1.8 V: 0 at VDD = 0, 600 mV at 1.8 V, and 605 mV under a forced
* offset of +5 mV (595 mV under -5 mV). On a ramp of T, VREF enters the
* 1 % band at x T, x = (sqrt(os^2 + 2.376 (0.6 + os)) - os) / 1.2 with
* os the offset in V: t_settle = 0.094967 us for +5 mV, 0.095008 us for
* -5 mV on a 1 us ramp, the lag of 500 Ohm into the bench's 1 pF
* (0.5 ns) left out. No other device is named XA1_.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open
.ends kc_bandgap
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
Btap     TAP3      VSS       V = V(VDD, VSS) / 3
XA1_1    VREF      TAP3      VSS       VDD       supplied_unit
XA1_2    VREF      TAP3      VSS       VDD       supplied_unit
Rload    VREF      VSS       500
Vptat    N4        E2        dc 50m
Re       E2        VSS       1e6
Rbus     GATE_BUS  VSS       1e6
.ends kc_bandgap_open
.subckt supplied_unit D G S B
Bu       S         D         I = 1m * V(G, S) * V(B, S) / 1.8
.ends supplied_unit
