* test case: a dead reference (design review W3). kc_bandgap with its
* mirror gate bus tied to VDD and the OTA output left open, so the PMOS
* mirrors are off and the core carries no current. The tests put the
* project's kc_bandgap_open after it.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF OTA_OUT VDD kc_bandgap_open
.ends kc_bandgap
