* test case: loop_two_pole.spice with a PTAT voltage of 19.9 mV, just
* below the current floor (20 mV): the bench must void on the guard.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 19.9 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 19.9m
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
