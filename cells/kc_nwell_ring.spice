* kc_nwell_ring: a closed n-tap ring in n-well joined to VDD around a
* PMOS capacitor (gate G; drain, source and body VDD). Hand-written
* schematic of cells/kc_nwell_ring.tcl; each finger is its own instance
* (no m, no mult). Pins of the kit's device: drain, gate, source, body.
.subckt kc_nwell_ring G VDD
XM1A VDD G VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
XM1B VDD G VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
.ends kc_nwell_ring
