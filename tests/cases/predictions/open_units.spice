* Test case: kc_bandgap_open with two units of M1 and M2, one of M3, Q1
* and A5, three of A7, a sliver MS5 beside M1, and Q2 (no group).
.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS
XM1_1    N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=29.7 L=3.58
XM1_2    N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=29.7 L=3.58
XM2_1    N4        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=29.7 L=3.58
XM2_2    N4        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=29.7 L=3.58
XM3_1    N5        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=29.7 L=3.58
XQ1_1    VSS       VSS       N3                  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1    VSS       VSS       E2                  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2    VSS       VSS       E2                  sky130_fd_pr__pnp_05v5_W3p40L3p40
XA5_1    TAIL      BIAS      VSS       VSS       sky130_fd_pr__nfet_01v8           W=82.52 L=4.09
XA7_1    OTA_OUT   BIAS2     VSS       VSS       sky130_fd_pr__nfet_01v8           W=73.76 L=4.09
XA7_2    OTA_OUT   BIAS2     VSS       VSS       sky130_fd_pr__nfet_01v8           W=73.76 L=4.09
XA7_3    OTA_OUT   BIAS2     VSS       VSS       sky130_fd_pr__nfet_01v8           W=73.76 L=4.09
XMS5_1   N3        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8           W=1.19 L=3.58
.ends kc_bandgap_open
