* test case: kc_bandgap_open as a loop whose |T| falls through 0 dB twice,
* the second time with the smaller margin. Main path: A0 = 1000, poles at
* 318.31 Hz and 159.2 MHz, crossover near 263 kHz, margin near 89.5 deg.
* Second path: a band-pass of gain 8 (4 at its centre, 9.95 MHz) lifts
* |T| above 0 dB again, and with the load's pole at 13.3 MHz it falls
* near 29 MHz with a margin near 61.4 deg.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
* main path: G1 into R1 || C1, G5 into R5 || C5, G2 out of OTA_OUT
G1    N1 VSS GATE_BUS VSS 1m
R1    N1 VSS 100k
C1    N1 VSS 5n
G5    N5 VSS N1 VSS 1m
R5    N5 VSS 1k
C5    N5 VSS 1p
G2    OTA_OUT VSS N5 VSS 1m
* second path: G3 into R2 || C2, high-pass C3, R3, G4 into OTA_OUT
G3    N2 VSS GATE_BUS VSS 1m
R2    N2 VSS 1k
C2    N2 VSS 16p
C3    N2 N3 16f
R3    N3 VSS 1meg
G4    VSS OTA_OUT N3 VSS 0.8m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
CLD   GATE_BUS VSS 1.2p
.ends kc_bandgap_open
