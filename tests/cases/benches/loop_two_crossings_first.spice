* test case: kc_bandgap_open as a loop whose |T| falls through 0 dB twice,
* the first time with the smaller margin. Main path: A0 = 1000, poles at
* 318.31 Hz and 31.83 kHz. Second path: gain 1.2 with a pole at 4.97 MHz
* (its high-pass corner at 0.1 Hz). The two paths nearly cancel near
* 70 kHz, where |T| falls through 0 dB with a margin near 56.5 deg; the
* second path alone then lifts |T| to 1.2 and it falls again near
* 3.3 MHz with a margin near 145 deg.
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
C5    N5 VSS 5n
G2    OTA_OUT VSS N5 VSS 1m
* second path: G3 into R2 || C2, high-pass C3, R3, G4 into OTA_OUT
G3    N2 VSS GATE_BUS VSS 1m
R2    N2 VSS 1k
C2    N2 VSS 32p
C3    N2 N3 1.6u
R3    N3 VSS 1meg
G4    VSS OTA_OUT N3 VSS 0.12m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
CLD   GATE_BUS VSS 0.1p
.ends kc_bandgap_open
