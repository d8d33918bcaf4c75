* mim case: the plates joined by nothing, each with 1 pF to the tie
.subckt kc_mim CZ OTA_OUT VSS
C2 CZ VSS 1p
C3 OTA_OUT VSS 1p
.ends kc_mim
