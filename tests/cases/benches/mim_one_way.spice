* mim case: 30 pF between the plates and 5 pF more that the top plate
* drives into the bottom one through a buffer, but not back, so the plates
* read 35 pF from the top and 30 pF from the bottom
.subckt kc_mim CZ OTA_OUT VSS
C1 CZ OTA_OUT 30p
E1 BUF VSS CZ VSS 1
C2 BUF OTA_OUT 5p
.ends kc_mim
