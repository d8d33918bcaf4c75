* mim case: wiring capacitors as Magic writes them, between the plates in
* both node orders (1.5 pF and 250 fF), to the tie (not counted), and a
* device line (not counted)
.subckt kc_mim CZ OTA_OUT VSS
X0 CZ OTA_OUT sky130_fd_pr__cap_mim_m3_1 l=29.86 w=29.86
Cw0 CZ OTA_OUT 1.5e-12
Cw1 OTA_OUT CZ 250f
Cw2 CZ VSS 3.59481e-14
Cw3 OTA_OUT VSS 1.64508e-12
.ends kc_mim
