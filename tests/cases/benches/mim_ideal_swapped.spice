* mim case: the ideal stand-in with the tie capacitors swapped, 2 pF from
* the top plate and 0.1 pF from the bottom plate to the tie; the plates'
* 30 pF written with its nodes in the other order
.subckt kc_mim CZ OTA_OUT VSS
C1 OTA_OUT CZ 30p
C2 CZ VSS 2p
C3 OTA_OUT VSS 0.1p
.ends kc_mim
