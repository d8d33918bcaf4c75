* mim case: a capacitor whose value is no number
.subckt kc_mim CZ OTA_OUT VSS
C1 CZ OTA_OUT thirty
.ends kc_mim
