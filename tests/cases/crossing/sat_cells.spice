* Test case: kc_bandgap of kit MOSFETs held by ideal sources, one unit of
* each group and a second unit of A1. At VDD = 1.3 V every unit is in
* saturation but two: XA1_2 has its drain at VSS and its source at 0.5 V,
* so it conducts reversed, and XA6_1 has 10 mV across it, in triode.
.subckt kc_bandgap VDD VSS VREF
X1 VDD VSS VREF GATE_BUS GATE_BUS kc_bandgap_open
.ends kc_bandgap

.subckt kc_bandgap_open VDD VSS VREF OTA_OUT GATE_BUS

* guard nodes
VVREF    VREF      VSS       0.6
VE2      E2        VSS       0.6
VN4      N4        E2        0.05

* biases
VGN      GN        VSS       0.75
VDN      DN        VSS       1.0
VGP      VDD       GATE_BUS  0.8
VDP      DP        VSS       0.3
VSR      SR        VSS       0.5
VTRIODE  VDD       DT        0.01

* units
XA1_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA1_2    VSS       GN        SR        VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA2_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA3_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA4_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA5_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA6_1    DT        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XA7_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XA8_1    DN        GN        VSS       VSS       sky130_fd_pr__nfet_01v8  W=2 L=1
XM1_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XM2_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
XM3_1    DP        GATE_BUS  VDD       VDD       sky130_fd_pr__pfet_01v8  W=2 L=1
.ends kc_bandgap_open
