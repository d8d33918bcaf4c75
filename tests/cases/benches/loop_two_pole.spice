* test case: kc_bandgap_open as a two-pole loop of ideal elements. The
* driver's Thevenin source at OTA_OUT is -a v(GATE_BUS) behind RO, the
* load RL || CLD, so T = a RL/(RO + RL)/(1 + s (RO || RL) CLD) with
* a = G1 R1 G2 RO/(1 + s R1 C1): A0 = 1000 (60 dB), p1 at 318.31 Hz,
* p2 at 795.77 kHz, crossover near 298 kHz and margin near 69.5 deg. With
* RO = RL a voltage ratio alone reads a + RO/ZL, which is not T.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
* driver: G1 into R1 || C1 (pole p1), G2 into OTA_OUT, output resistance RO
G1    N1 VSS GATE_BUS VSS 1m
R1    N1 VSS 100k
C1    N1 VSS 5n
G2    VSS OTA_OUT N1 VSS 1m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
CLD   GATE_BUS VSS 20p
.ends kc_bandgap_open
