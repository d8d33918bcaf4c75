* test case: kc_bandgap as a bare divider with no inner X1, so the guard
* probe v(xdut.x1.n4) - v(xdut.x1.e2) does not resolve and the bench must
* void although VREF reads 600 mV.
.subckt kc_bandgap VDD VSS VREF
Rtop  VDD VREF 1.2e6
Rbot  VREF VSS 600e3
.ends kc_bandgap
