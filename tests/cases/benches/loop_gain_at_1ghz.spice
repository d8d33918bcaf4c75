* test case: a one-pole loop (no CLD) with R1 at 1 MOhm and C1 at 1.4 pF:
* A0 = 10000, p1 at 113.68 kHz, so |T| is 1.137 (+1.1 dB) at 1 GHz, the
* sweep's last point: just past the limit, no crossover in the sweep.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
* driver: G1 into R1 || C1 (pole p1), G2 into OTA_OUT, output resistance RO
G1    N1 VSS GATE_BUS VSS 1m
R1    N1 VSS 1meg
C1    N1 VSS 1.4p
G2    VSS OTA_OUT N1 VSS 1m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
.ends kc_bandgap_open
