* test case: the divider of vref_divider.spice with a PTAT voltage that
* falls with temperature: 1 uA into 21.5 kOhm with tc1 = -1e-3, 21.5 mV at
* 27 C, 20.04 mV at 95 C and 19.93 mV at 100 C. It passes the current
* floor (20 mV) at every point of the tc sweep but the last.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
Iptat VSS N4 dc 1u
Rptat N4 E2 21.5e3 tc1=-1e-3
Ve    E2 VSS dc 0
.ends ideal_core
