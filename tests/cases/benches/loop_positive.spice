* test case: loop_two_pole.spice with G2 reversed, a positive-feedback
* loop at DC: T = -1000 at 1 Hz, phase 180 deg. The bench must void.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
* driver: G1 into R1 || C1 (pole p1), G2 into OTA_OUT, output resistance RO
G1    N1 VSS GATE_BUS VSS 1m
R1    N1 VSS 100k
C1    N1 VSS 5n
G2    VSS OTA_OUT N1 VSS -1m
RO    OTA_OUT VSS 20k
* load on the gate bus: RL || CLD
RL    GATE_BUS VSS 20k
CLD   GATE_BUS VSS 20p
.ends kc_bandgap_open
