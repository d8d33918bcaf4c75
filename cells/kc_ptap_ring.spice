* kc_ptap_ring: a closed p-tap guard ring joined to VSS around an NMOS
* capacitor (gate G; drain, source and body VSS). Hand-written schematic
* of cells/kc_ptap_ring.tcl; each finger is its own instance (no m, no
* mult). Pins of the kit's device: drain, gate, source, body.
.subckt kc_ptap_ring G VSS
XM1A VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XM1B VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
.ends kc_ptap_ring
