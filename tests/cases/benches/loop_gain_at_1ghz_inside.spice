* test case: loop_gain_at_1ghz.spice with C1 at 1.7 pF: p1 at 93.62 kHz,
* |T| 0.936 (-0.57 dB) at 1 GHz, so |T| falls through 0 dB near 936 MHz,
* between the sweep's last two points, margin near 90 deg.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
* driver: G1 into R1 || C1 (pole p1), G2 into OTA_OUT, output resistance RO
G1    N1 VSS GATE_BUS VSS 1m
R1    N1 VSS 1meg
C1    N1 VSS 1.7p
G2    VSS OTA_OUT N1 VSS 1m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
.ends kc_bandgap_open
