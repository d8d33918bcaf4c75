* test case: kc_bandgap_open with no path from GATE_BUS back to OTA_OUT,
* RO at OTA_OUT and RL on the gate bus alone: Tv Ti = 1, so T = 0 and
* ngspice cannot take its dB. The bench must void on the ngspice error.
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
* guard nodes: VREF 0.6 V, PTAT 50 mV
Vref  VREF VSS dc 0.6
Vptat N4 E2 dc 50m
Re    E2 VSS 1e6
RO    OTA_OUT VSS 20k
RL    GATE_BUS VSS 20k
.ends kc_bandgap_open
