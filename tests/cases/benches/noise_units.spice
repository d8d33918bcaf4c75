* test case: kc_bandgap as a divider of ideal resistor units from a 1 V
* source, so that the upper resistor is the smaller: Rtop 600 kOhm in two
* units XRtop_1, XRtop_2 and Rbot 1.2 MOhm in two units XRbot_1_1,
* XRbot_1_2, giving VREF = 1 V x 2/3. At VREF both see Rtop || Rbot =
* 400 kOhm: 4kT x 400 kOhm in all, Rtop 2/3 of it, Rbot 1/3. The 1 pF
* load takes 6.3e-6 of it at 1 kHz (its pole at 397.9 kHz).
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Vtop     TOP VSS dc 1
XRtop_1  TOP T1 unit_300k
XRtop_2  T1 VREF unit_300k
XRbot_1_1 VREF B1 unit_600k
XRbot_1_2 B1 VSS unit_600k
Vptat    N4 E2 dc 53.8m
Re       E2 VSS 1e6
.ends ideal_core
.subckt unit_300k A B
R0 A B 300e3
.ends unit_300k
.subckt unit_600k A B
R0 A B 600e3
.ends unit_600k
