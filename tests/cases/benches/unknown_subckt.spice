* test case: a netlist that defines no kc_bandgap, only kc_bandgap_v2:
* ngspice stops on an unknown subcircuit and the bench must void.
.subckt kc_bandgap_v2 VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
.ends kc_bandgap_v2
