* mim case: the subcircuit is never closed
.subckt kc_mim CZ OTA_OUT VSS
C1 CZ OTA_OUT 30p
