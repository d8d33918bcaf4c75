* test case: the divider of vref_divider.spice with its supply and ground
* ends swapped: 600 kOhm from VDD to VREF, 1.2 MOhm from VREF down to
* VLOW. VLOW is held at -1.5 V by an ideal source, an AC ground, so VREF
* = -1.5 V + 3.3 V x 2/3 = 0.7 V stays inside the guard window. VREF's
* gain from VDD is 2/3 (not 1/3): 20 log10(3/2) = 3.522 dB by hand.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF ideal_core
.ends kc_bandgap
.subckt ideal_core VDD VSS VREF
Rbot  VDD VREF 600e3
Rtop  VREF VLOW 1.2e6
Vlow  VLOW VSS dc -1.5
Vptat N4 E2 dc 53.8m
Re    E2 VSS 1e6
.ends ideal_core
