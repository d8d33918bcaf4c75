* mim case: kc_mim stand-in of ideal capacitors, 30 pF between the plates,
* 0.1 pF from the top plate and 2 pF from the bottom plate to the tie
.subckt kc_mim CZ OTA_OUT VSS
C1 CZ OTA_OUT 30p
C2 CZ VSS 0.1p
C3 OTA_OUT VSS 2p
.ends kc_mim
