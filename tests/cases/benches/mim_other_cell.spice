* mim case: a netlist that defines another cell, not kc_mim
.subckt kc_other CZ OTA_OUT VSS
C1 CZ OTA_OUT 30p
.ends kc_other
