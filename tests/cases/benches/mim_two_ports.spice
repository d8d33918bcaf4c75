* mim case: a stand-in with no tie port
.subckt kc_mim CZ OTA_OUT
C1 CZ OTA_OUT 30p
.ends kc_mim
