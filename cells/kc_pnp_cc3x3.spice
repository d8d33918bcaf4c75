* kc_pnp_cc3x3: 3 x 3 common-centroid array of pnp_05v5_W3p40L3p40 units,
* N = 8. Q1 is the centre unit (emitter E1); Q2 is the eight units around it
* (emitter E2). Every base and collector is at VSS, the array's only
* substrate tie, as is the p-tap guard ring drawn around the array.
* Hand-written schematic: every unit is its own instance (no m, no mult),
* so that the kit's mismatch is drawn once per unit (design review B3).
* Pins of the kit's device: collector, base, emitter.
.subckt kc_pnp_cc3x3 E1 E2 VSS
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends kc_pnp_cc3x3
